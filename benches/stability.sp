* Kadwell bias stability: loop gain of the bias generator's replica loop and
* of the switch rail's follower loop

* Supply, enable and reference current
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
iref_source vdd iref 20u
rref_source vdd iref 10meg
cref_source iref vss 1p

* The replica's gate pin is opened here. The inductor closes the loop for the
* operating point and opens it above a millihertz; the capacitor drives the
* replica's gate from the test source.
xbias vdd vss en iref vbp vbp_fb vbc bias_gen
lbreak vbp vbp_fb 1e9
cinject vbp_fb test 1e3
vtest test 0 dc 0 ac 1

* The rail's shunt gate is opened the same way. A copy of the shunt's gate
* stays on the drive node, and the on switches' gates with the drivers'
* junctions hang on vsw (estimate).
xrail vdd vss iref en vsw drive drive_fb switch_rail
lbreak_rail drive drive_fb 1e9
cinject_rail drive_fb test_rail 1e3
vtest_rail test_rail 0 dc 0 ac 1
xshunt_gate vsw_copy drive vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=3
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vshunt_drain vsw_copy 0 0.3
cgates vsw vss 1.2p

* What the core hangs on vbp and vbc: every source, trim DAC and cascode gate,
* the replica gate that the opened pin takes off vbp, and the wire
xunits vdd vbp vbc s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 unit_array
xbinary vdd vbp vbc b0 b1 b2 b3 b4 b5 cal_b binary_array
xtrim0 vdd vss vbp vdd vdd vdd vss vss s0 trim_dac
xtrim1 vdd vss vbp vdd vdd vdd vss vss s1 trim_dac
xtrim2 vdd vss vbp vdd vdd vdd vss vss s2 trim_dac
xtrim3 vdd vss vbp vdd vdd vdd vss vss s3 trim_dac
xtrim4 vdd vss vbp vdd vdd vdd vss vss s4 trim_dac
xtrim5 vdd vss vbp vdd vdd vdd vss vss s5 trim_dac
xtrim6 vdd vss vbp vdd vdd vdd vss vss s6 trim_dac
xtrim7 vdd vss vbp vdd vdd vdd vss vss s7 trim_dac
xtrim8 vdd vss vbp vdd vdd vdd vss vss s8 trim_dac
xtrim9 vdd vss vbp vdd vdd vdd vss vss s9 trim_dac
xtrim10 vdd vss vbp vdd vdd vdd vss vss s10 trim_dac
xtrim11 vdd vss vbp vdd vdd vdd vss vss s11 trim_dac
xtrim12 vdd vss vbp vdd vdd vdd vss vss s12 trim_dac
xtrim13 vdd vss vbp vdd vdd vdd vss vss s13 trim_dac
xtrim14 vdd vss vbp vdd vdd vdd vss vss s14 trim_dac
xreplica_gate xr_dummy vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1.0 W=1.0 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=192 m=192
vreplica_drain xr_dummy vss {vdd - 0.3}
cwire_vbp vbp vss 100f
cwire_vbc vbc vss 100f

* Cells on outn through on switches, so the cascode drains sit where they work
xsteer0 vdd d0 vdd vss vdd outp outn cal_a steer
xsteer1 vdd d1 vdd vss vdd outp outn cal_a steer
xsteer2 vdd d2 vdd vss vdd outp outn cal_a steer
xsteer3 vdd d3 vdd vss vdd outp outn cal_a steer
xsteer4 vdd d4 vdd vss vdd outp outn cal_a steer
xsteer5 vdd d5 vdd vss vdd outp outn cal_a steer
xsteer6 vdd d6 vdd vss vdd outp outn cal_a steer
xsteer7 vdd d7 vdd vss vdd outp outn cal_a steer
xsteer8 vdd d8 vdd vss vdd outp outn cal_a steer
xsteer9 vdd d9 vdd vss vdd outp outn cal_a steer
xsteer10 vdd d10 vdd vss vdd outp outn cal_a steer
xsteer11 vdd d11 vdd vss vdd outp outn cal_a steer
xsteer12 vdd d12 vdd vss vdd outp outn cal_a steer
xsteer13 vdd d13 vdd vss vdd outp outn cal_a steer
xsteer14 vdd d14 vdd vss vdd outp outn cal_a steer
xsteer_bin0 vdd b0 vdd vss vdd outp outn cal_b steer_bin
xsteer_bin1 vdd b1 vdd vss vdd outp outn cal_b steer_bin
xsteer_bin2 vdd b2 vdd vss vdd outp outn cal_b steer_bin
xsteer_bin3 vdd b3 vdd vss vdd outp outn cal_b steer_bin
xsteer_bin4 vdd b4 vdd vss vdd outp outn cal_b steer
xsteer_bin5 vdd b5 vdd vss vdd outp outn cal_b steer
xload_p outp vss out_load
xload_n outn vss out_load
xsense cal_a cal_b vss sense_pair

.control
set num_threads=1
save v(vbp) v(vbp_fb) v(drive) v(drive_fb)

* Bias generator's replica loop, driven from vtest alone
alter @vtest_rail[acmag] = 0
ac dec 40 1 10g
let loop = -v(vbp) / v(vbp_fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let margin = 180 + unity_deg
echo "loop_gain_db = $&dc_gain_db"
let unity_mhz = unity_hz / 1e6
echo "unity_gain_mhz = $&unity_mhz"
echo "bias_margin_deg = $&margin"

* Rail's follower loop, driven from vtest_rail alone
alter @vtest[acmag] = 0
alter @vtest_rail[acmag] = 1
ac dec 40 1 10g
let rail = -v(drive) / v(drive_fb)
let rail_db = db(rail)
let rail_deg = 180 / pi * cph(rail)
meas ac rail_gain_db find rail_db at=1
meas ac rail_unity_hz when rail_db=0 fall=1
meas ac rail_unity_deg find rail_deg when rail_db=0 fall=1
let rail_margin = 180 + rail_unity_deg
echo "rail_loop_gain_db = $&rail_gain_db"
let rail_unity_mhz = rail_unity_hz / 1e6
echo "rail_unity_gain_mhz = $&rail_unity_mhz"
echo "rail_margin_deg = $&rail_margin"
let worst = rail_margin
if ac1.margin < rail_margin
  let worst = ac1.margin
end
echo "phase_margin_deg = $&worst"
.endc
.end
