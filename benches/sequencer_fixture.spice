* sequencer co-simulated from its verilator build
* reset is released just before the rising edge at 62.5 ns, so periods start on whole microseconds

.param release=40n test_level=0 observe_level=0 mode_at=1n

vclock clock 0 pulse(0 {vddl} 0 1n 1n 30.25n 62.5n)
vreset reset_n 0 pwl(0 0 {release} 0 {release+1n} {vddl})
vtest test 0 pwl(0 0 {mode_at} 0 {mode_at+1n} {test_level*vddl})
vobserve observe 0 pwl(0 0 {mode_at} 0 {mode_at+1n} {observe_level*vddl})

aadc [observe test reset_n clock] [observe_d test_d reset_n_d clock_d] sequencer_in
.model sequencer_in adc_bridge in_low={0.4*vddl} in_high={0.6*vddl}

* d_cosim maps bracket lists most significant bit first
asequencer [observe_d test_d reset_n_d clock_d] [ready_d tm_d rd_d rst_d smp_d az_d] null sequencer
.model sequencer d_cosim simulation="$ROOT/build/seq/densh_seq_cosim.so"

adac [ready_d tm_d rd_d rst_d smp_d az_d] [ready tm_logic rd_logic rst_logic smp_logic az_logic] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
rready ready 0 1meg
