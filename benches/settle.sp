* Kadwell settling: full-scale steps and the mid-scale carry on the analog core

.include $ROOT/spice/kadwell_analog.spice
.include $ROOT/benches/settle_stimulus.spice

.include $ROOT/benches/analog_dut.spice

.control
set num_threads=1
save v(outp) v(outn) v(xdut.vsw)
tran 0.05n 940n 450n 2n
let vdiff = v(outp) - v(outn)
let vsw = v(xdut.vsw)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vdiff vsw
.endc
.end
