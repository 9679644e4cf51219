densh hold core alone, held bus voltage against input

.param vdd=3.3 vddl=1.2 vref=0.9

* the held bus is named out, so the linearity measurement reads the core and not the buffer
xcore vin out vref ibias az smp rst rd vbn vbp vbpc vdd vddl 0 densh_core
xbuffer out buffered buffered vbn vbp vbpc vdd 0 densh_buffer
.include ../spice/densh_core.spice
.include ../spice/densh_buffer.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref 0 {vref}
ibench vdd ibias dc 10u

* mux source, bus parasitic and adc load
rsource source vin 1k
cin vin 0 1p
cp out 0 1p
cadc buffered 0 2p

* phases of the normal mode from the bench, through the kit's buffers on vddl
vaz az_logic 0 pulse(0 {vddl} 31.25n 1n 1n 405.25n 1u)
vsmp smp_logic 0 pulse(0 {vddl} 31.25n 1n 1n 436.5n 1u)
vrst rst_logic 0 pulse(0 {vddl} 31.25n 1n 1n 436.5n 1u)
vrd rd_logic 0 pulse(0 {vddl} 500n 1n 1n 499n 1u)
xdrive_az az az_logic vddl 0 sg13g2_buf_1
xdrive_smp smp smp_logic vddl 0 sg13g2_buf_1
xdrive_rst rst rst_logic vddl 0 sg13g2_buf_1
xdrive_rd rd rd_logic vddl 0 sg13g2_buf_1

* nodes that no switch defines at the operating point
.ic v(xcore.x)={vref} v(xcore.y)={vref} v(out)={vref}

* period 0 warms up at the first input, then one input per period
vsource source 0 pwl(0 0.3 2u 0.3 2.001u 0.5 3u 0.5 3.001u 0.7 4u 0.7 4.001u 0.9 5u 0.9 5.001u 1.1 6u 1.1 6.001u 1.3 7u 1.3 7.001u 1.5)

.include measure_linearity.spice
