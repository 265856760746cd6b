* Kadwell start-up: bias generator and the array from en

.include $ROOT/spice/kadwell_analog.spice
.include $ROOT/benches/startup_stimulus.spice

.include $ROOT/benches/analog_dut.spice

.control
set num_threads=1
save v(outp)
tran 0.5n 600n 0 2n
let vout = v(outp)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vout
.endc
.end
