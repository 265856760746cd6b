v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-swing cascode bias} -900 -520 0 0 0.5 0.5 {}
T {iref sets three NMOS mirrors. vbp comes from a replica of 192 source units under a replica cascode, whose
gate pin vbp_fb the core ties to vbp; that short loop is the only feedback in the block. vbc comes from a
cascode diode at 9 times the array's current density. About 288 uA in all, no resistor.} -900 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 100 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -900 -300 0 0 {name=p4 lab=iref}
C {devices/opin.sym} 1100 0 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -900 -200 0 0 {name=p6 lab=vbp_fb}
C {devices/opin.sym} 1100 200 0 0 {name=p7 lab=vbc}
T {en inverter, minimum} -860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 40 0 0 {name=MEP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 160 0 0 {name=MEN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -900 100 -740 100 {lab=en}
N -740 40 -740 100 {lab=en}
N -740 100 -740 160 {lab=en}
N -740 40 -720 40 {lab=en}
N -740 160 -720 160 {lab=en}
N -680 10 -680 -20 {lab=vdd}
C {devices/lab_pin.sym} -680 -20 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -680 40 -640 40 {lab=vdd}
C {devices/lab_pin.sym} -640 40 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -680 70 -680 100 {lab=en_b}
N -680 100 -680 130 {lab=en_b}
N -680 160 -640 160 {lab=vss}
C {devices/lab_pin.sym} -640 160 0 1 {name=l3 sig_type=std_logic lab=vss}
N -680 190 -680 220 {lab=vss}
C {devices/lab_pin.sym} -680 220 0 0 {name=l4 sig_type=std_logic lab=vss}
N -680 100 -580 100 {lab=en_b}
T {holds vbc low while en
is low, so the diode pulls
it up fast at start-up} -620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 100 0 0 {name=MDN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -540 70 -540 40 {lab=vbc}
C {devices/lab_pin.sym} -540 40 0 0 {name=l5 sig_type=std_logic lab=vbc}
N -540 100 -500 100 {lab=vss}
C {devices/lab_pin.sym} -500 100 0 1 {name=l6 sig_type=std_logic lab=vss}
N -540 130 -540 160 {lab=vss}
C {devices/lab_pin.sym} -540 160 0 0 {name=l7 sig_type=std_logic lab=vss}
T {cascode diode, 9/1.0 at 80 uA: 9
times the array cascode's density. Its
Vsg exceeds the cascode's by the source's
Vsd, which splits the room left under
the switch rail between source and
cascode: at 1.7 V, 125 C each keeps
about 0.13 V over its vdsat} -560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -60 0 0 {name=MCD model=pfet_01v8_lvt W=9 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -280 -90 -280 -120 {lab=vdd}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l8 sig_type=std_logic lab=vdd}
N -280 -60 -240 -60 {lab=vdd}
C {devices/lab_pin.sym} -240 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -320 -60 -340 -60 {lab=vbc}
N -340 -60 -340 0 {lab=vbc}
N -380 0 -340 0 {lab=vbc}
C {devices/lab_pin.sym} -380 0 0 0 {name=l10 sig_type=std_logic lab=vbc}
N -340 0 -280 0 {lab=vbc}
N -280 -30 -280 0 {lab=vbc}
N -280 0 -280 70 {lab=vbc}
T {decoupling of vbc to vdd: a code
change moves many cascode drains,
whose kick on vbc comes back
through the source drains} -250 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -100 0 0 {name=MCB model=pfet_01v8_lvt W=10 L=10 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -240 -100 -200 -100 {lab=vbc}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l27 sig_type=std_logic lab=vbc}
N -160 -130 -160 -160 {lab=vdd}
C {devices/lab_pin.sym} -160 -160 0 0 {name=l28 sig_type=std_logic lab=vdd}
N -160 -100 -120 -100 {lab=vdd}
C {devices/lab_pin.sym} -120 -100 0 1 {name=l29 sig_type=std_logic lab=vdd}
N -160 -70 -160 -40 {lab=vdd}
C {devices/lab_pin.sym} -160 -40 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {128 units, 80 uA} -250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MNC model=nfet_01v8 W=0.84 L=2 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -360 100 -320 100 {lab=iref}
C {devices/lab_pin.sym} -360 100 0 0 {name=l11 sig_type=std_logic lab=iref}
N -280 100 -240 100 {lab=vss}
C {devices/lab_pin.sym} -240 100 0 1 {name=l12 sig_type=std_logic lab=vss}
N -280 130 -280 180 {lab=fs}
N -280 180 20 180 {lab=fs}
T {reference diode, 32 units of
0.84/2 at 20 uA: long enough for
the mirror ratios, short enough to
keep the gate line fast at start-up} 100 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MND model=nfet_01v8 W=0.84 L=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -900 -300 -60 -300 {lab=iref}
N -60 -300 20 -300 {lab=iref}
N 20 -300 20 70 {lab=iref}
N -60 -300 -60 100 {lab=iref}
N -60 100 -20 100 {lab=iref}
N 20 100 60 100 {lab=vss}
C {devices/lab_pin.sym} 60 100 0 1 {name=l13 sig_type=std_logic lab=vss}
N 20 130 20 180 {lab=fs}
N 20 180 320 180 {lab=fs}
T {replica of 192 source units;
the core closes its gate on vbp.
vbp recovers from a kick with
C(vbp) / gm of this device, so its
current is six times what matching
alone needs} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=MPR model=pfet_01v8 W=1.0 L=1.0 nf=1 mult=192 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 240 -180 280 -180 {lab=vbp_fb}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l14 sig_type=std_logic lab=vbp_fb}
N 320 -210 320 -240 {lab=vdd}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 320 -180 360 -180 {lab=vdd}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 320 -150 320 -90 {lab=xr}
T {replica cascode, half a unary
cascode at the array's density: the
replica source sees the array
source's drain voltage} 460 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=MCR model=pfet_01v8_lvt W=4 L=1.0 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 240 -60 280 -60 {lab=vbc}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l17 sig_type=std_logic lab=vbc}
N 320 -60 360 -60 {lab=vdd}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 320 -30 320 0 {lab=vbp}
N 320 0 320 70 {lab=vbp}
T {300 units, 187.5 uA (192 LSB)} 420 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNR model=nfet_01v8 W=0.84 L=2 nf=1 mult=300 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 240 100 280 100 {lab=iref}
C {devices/lab_pin.sym} 240 100 0 0 {name=l19 sig_type=std_logic lab=iref}
N 320 100 360 100 {lab=vss}
C {devices/lab_pin.sym} 360 100 0 1 {name=l20 sig_type=std_logic lab=vss}
N 320 130 320 180 {lab=fs}
N 320 180 320 230 {lab=fs}
T {one enable switch under all three
mirrors keeps their sources equal} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MF model=nfet_01v8 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 240 260 280 260 {lab=en}
C {devices/lab_pin.sym} 240 260 0 0 {name=l21 sig_type=std_logic lab=en}
N 320 260 360 260 {lab=vss}
C {devices/lab_pin.sym} 360 260 0 1 {name=l22 sig_type=std_logic lab=vss}
N 320 290 320 320 {lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l23 sig_type=std_logic lab=vss}
N 320 0 920 0 {lab=vbp}
N 920 0 1100 0 {lab=vbp}
T {holds the sources off
while en is low} 960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MUP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 -60 880 -60 {lab=en}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l24 sig_type=std_logic lab=en}
N 920 -90 920 -120 {lab=vdd}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 920 -60 960 -60 {lab=vdd}
C {devices/lab_pin.sym} 960 -60 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 920 -30 920 0 {lab=vbp}
