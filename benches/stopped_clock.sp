* Kadwell stopped clock: the outputs hold their code with the clock stopped high, then low

.include header.spice
.include cells.spice
.include ../../spice/kadwell_analog.spice
.include ../../benches/stopped_clock_stimulus.spice
.include ../../benches/analog_dut.spice

vsupply vdd 0 {vdd}
vground vss 0 0
ven en_source 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_source en 50
iref_source vdd iref 20u
rref_source vdd iref 10meg
cref_source iref vss 1p
dref_compliance iref vdd compliance
.model compliance d is=1e-14 n=1

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 5000n 400n 1n
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata stopped_clock.txt vdiff
.endc
.end
