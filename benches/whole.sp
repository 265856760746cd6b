* Kadwell whole circuit: calibration, then a code sequence

.include $ROOT/spice/kadwell_logic.spice
.include $ROOT/spice/kadwell_analog.spice
.include $ROOT/spice/kadwell_core.spice
.include $ROOT/benches/whole_stimulus.spice

* Start pin, held high from 600 ns
vstart start_source 0 pwl(0 0 600n 0 600.2n {vdd})
rstart start_source start 50

xdut vdd vss clk en start code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ iref outp outn cal_done kadwell_core

* Next stage: 1 pF kit MIM capacitor on each output
xnext_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xnext_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1

.control
set num_threads=1
save v(outp) v(outn) v(cal_done)
tran 0.5n 3570n 0 2n
let vdiff = v(outp) - v(outn)
let vsum = v(outp) + v(outn)
let done = v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vdiff vsum done
.endc
.end
