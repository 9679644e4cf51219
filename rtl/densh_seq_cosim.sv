`timescale 1ns / 1ps

// vlnggen orders ports by its own rule, so the co-simulated view has one vector each way
module densh_seq_cosim (
  input  logic [3:0] inputs,
  output logic [5:0] outputs
);

  // inputs  = {observe, test, rst_n, clk}
  // outputs = {ready, tm, rd, rst, smp, az}
  densh_seq sequencer (
    .clk    (inputs[0]),
    .rst_n  (inputs[1]),
    .test   (inputs[2]),
    .observe(inputs[3]),
    .az     (outputs[0]),
    .smp    (outputs[1]),
    .rst    (outputs[2]),
    .rd     (outputs[3]),
    .tm     (outputs[4]),
    .ready  (outputs[5])
  );

endmodule
