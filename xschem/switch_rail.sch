v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch rail vsw} -1000 -620 0 0 0.5 0.5 {}
T {vsw is the low level of the switch gates. A res_high_po copy of the output load carries a share of full scale
and sets the top of the output plus a margin (a). An lvt copy of the on switch at an eighth of its current density
drops one Vsg from there (b), and an nmos follower with a shunt (flipped voltage follower) copies b onto vsw. An on
unary switch then keeps its source d at a plus the Vsg it gains at full density, which grows with its vdsat when hot.
The shunt MN sinks the switches' gate charge. With en low, MXU turns MN fully on and vsw sits at vss.} -1000 -570 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1000 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 -420 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1000 200 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -1000 320 0 0 {name=p4 lab=en}
C {devices/opin.sym} 1400 300 0 0 {name=p5 lab=vsw}
C {devices/opin.sym} 1400 -230 0 0 {name=p6 lab=drive}
C {devices/ipin.sym} 600 400 0 0 {name=p7 lab=drive_fb}
T {iref mirror, 0.84/2 units as in
the bias generator, own en switch} -980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 200 0 0 {name=MNP model=nfet_01v8 W=0.84 L=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -1000 200 -820 200 {lab=iref}
N -780 200 -740 200 {lab=vss}
C {devices/lab_pin.sym} -740 200 0 1 {name=l1 sig_type=std_logic lab=vss}
N -780 230 -780 260 {lab=nsrc}
N -780 260 -780 290 {lab=nsrc}
C {sky130_fd_pr/nfet_01v8.sym} -800 320 0 0 {name=MEN model=nfet_01v8 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -1000 320 -820 320 {lab=en}
N -780 320 -740 320 {lab=vss}
C {devices/lab_pin.sym} -740 320 0 1 {name=l2 sig_type=std_logic lab=vss}
N -780 350 -780 380 {lab=vss}
C {devices/lab_pin.sym} -780 380 0 0 {name=l3 sig_type=std_logic lab=vss}
T {pmos mirror, 2/1 units
of 5 uA} -980 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=MPD model=pfet_01v8 W=2 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -780 -330 -780 -360 {lab=vdd}
C {devices/lab_pin.sym} -780 -360 0 0 {name=l4 sig_type=std_logic lab=vdd}
N -780 -300 -740 -300 {lab=vdd}
C {devices/lab_pin.sym} -740 -300 0 1 {name=l5 sig_type=std_logic lab=vdd}
N -820 -300 -840 -300 {lab=pg}
N -840 -300 -840 -240 {lab=pg}
N -840 -240 -780 -240 {lab=pg}
N -780 -270 -780 -240 {lab=pg}
N -780 -240 -780 170 {lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} -660 -300 0 0 {name=MUP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -640 -330 -640 -360 {lab=vdd}
C {devices/lab_pin.sym} -640 -360 0 0 {name=l6 sig_type=std_logic lab=vdd}
N -640 -300 -600 -300 {lab=vdd}
C {devices/lab_pin.sym} -600 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -680 -300 -700 -300 {lab=en}
C {devices/lab_pin.sym} -700 -300 0 0 {name=l8 sig_type=std_logic lab=en}
N -640 -270 -640 -240 {lab=pg}
N -640 -240 -780 -240 {lab=pg}
C {devices/lab_pin.sym} -640 -240 0 1 {name=l39 sig_type=std_logic lab=pg}
T {30 uA: the load copy
and the switch copy} -360 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MPA model=pfet_01v8 W=2 L=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -420 -300 -440 -300 {lab=pg}
C {devices/lab_pin.sym} -440 -300 0 0 {name=l9 sig_type=std_logic lab=pg}
N -380 -330 -380 -360 {lab=vdd}
C {devices/lab_pin.sym} -380 -360 0 0 {name=l10 sig_type=std_logic lab=vdd}
N -380 -300 -340 -300 {lab=vdd}
C {devices/lab_pin.sym} -340 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
N -380 -270 -380 -200 {lab=a}
N -380 -200 -380 -130 {lab=a}
T {output load copy: 22.5 uA into
about 30 kohm, the top of the
output and about 0.17 V more;
L set so the switch keeps 50 mV
over vdsat at fs, 1.7 V, 125 C} -700 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -480 60 0 0 {name=R1 model=res_high_po_0p69 L=63 mult=1 spiceprefix=X}
N -480 30 -480 -200 {lab=a}
N -480 -200 -380 -200 {lab=a}
N -480 90 -480 120 {lab=vss}
C {devices/lab_pin.sym} -480 120 0 0 {name=l12 sig_type=std_logic lab=vss}
N -500 60 -520 60 {lab=vss}
C {devices/lab_pin.sym} -520 60 0 0 {name=l13 sig_type=std_logic lab=vss}
T {switch copy: the unary switch
at 7.5 uA, an eighth of its
current, well on vdd as the
switch; the 1 LSB cell runs
at the same density} -330 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -100 0 0 {name=MRS model=pfet_01v8_lvt W=36 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -380 -100 -340 -100 {lab=vdd}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l14 sig_type=std_logic lab=vdd}
N -420 -100 -440 -100 {lab=b}
N -440 -100 -440 -40 {lab=b}
N -440 -40 -380 -40 {lab=b}
N -380 -70 -380 -40 {lab=b}
N -380 -40 -380 60 {lab=b}
N -380 60 -380 170 {lab=b}
T {sinks the switch copy's
7.5 uA and MNR's 5 uA} -330 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MNB model=nfet_01v8 W=0.84 L=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -420 200 -440 200 {lab=iref}
C {devices/lab_pin.sym} -440 200 0 0 {name=l15 sig_type=std_logic lab=iref}
N -380 200 -340 200 {lab=vss}
C {devices/lab_pin.sym} -340 200 0 1 {name=l16 sig_type=std_logic lab=vss}
N -380 230 -380 260 {lab=nsrc}
N -380 260 -780 260 {lab=nsrc}
C {sky130_fd_pr/pfet_01v8.sym} -160 -300 0 0 {name=MPC model=pfet_01v8 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -180 -300 -200 -300 {lab=pg}
C {devices/lab_pin.sym} -200 -300 0 0 {name=l17 sig_type=std_logic lab=pg}
N -140 -330 -140 -360 {lab=vdd}
C {devices/lab_pin.sym} -140 -360 0 0 {name=l18 sig_type=std_logic lab=vdd}
N -140 -300 -100 -300 {lab=vdd}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
N -140 -270 -140 -100 {lab=c}
N -140 -100 -140 -50 {lab=c}
N -140 -50 -140 -30 {lab=c}
T {follower copy at
a fortieth of MN1} -260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 0 0 0 {name=MNR model=nfet_01v8_lvt W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -180 0 -200 0 {lab=c}
N -200 0 -200 -50 {lab=c}
N -200 -50 -140 -50 {lab=c}
N -140 0 -100 0 {lab=vss}
C {devices/lab_pin.sym} -100 0 0 1 {name=l20 sig_type=std_logic lab=vss}
N -140 30 -140 60 {lab=b}
N -140 60 -380 60 {lab=b}
N -140 -100 -20 -100 {lab=c}
N -20 -100 80 -100 {lab=c}
T {1 pF on c, so the follower's gate
rides little on the gate charge that
vsw takes; more slows the rail's
start-up through R1} -60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MCC model=nfet_01v8 W=10 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -20 -100 -20 60 {lab=c}
N 20 30 20 60 {lab=vss}
N 20 60 20 90 {lab=vss}
N 20 90 20 120 {lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l21 sig_type=std_logic lab=vss}
T {200 uA, the follower's bias} 40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPX model=pfet_01v8 W=2 L=1 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 -300 60 -300 {lab=pg}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l22 sig_type=std_logic lab=pg}
N 120 -330 120 -360 {lab=vdd}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 120 -300 160 -300 {lab=vdd}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 120 -270 120 -230 {lab=drive}
N 120 -230 120 -130 {lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=MXU model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 220 -300 200 -300 {lab=en}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l25 sig_type=std_logic lab=en}
N 260 -330 260 -360 {lab=vdd}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 260 -300 300 -300 {lab=vdd}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 260 -270 260 -230 {lab=drive}
N 120 -230 260 -230 {lab=drive}
N 260 -230 400 -230 {lab=drive}
N 400 -230 1400 -230 {lab=drive}
T {follower, lvt
0.5/0.5 x 40} 150 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MN1 model=nfet_01v8_lvt W=0.5 L=0.5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 120 -100 160 -100 {lab=vss}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
N 120 -70 120 300 {lab=vsw}
T {6 kohm sets the loop gain near 10,
so the loop stays damped with the
15 pF on vsw} 300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=RX model=res_high_po_0p69 L=15 mult=1 spiceprefix=X}
N 400 -30 400 -230 {lab=drive}
N 400 30 400 80 {lab=y}
N 400 80 620 80 {lab=y}
N 380 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {MN's gate level at its idle
current; 8 pF holds it while
drive swings at an edge} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MPY model=pfet_01v8 W=2 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 580 -120 560 -120 {lab=pg}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l30 sig_type=std_logic lab=pg}
N 620 -150 620 -180 {lab=vdd}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 620 -120 660 -120 {lab=vdd}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 620 -90 620 80 {lab=y}
N 620 80 620 140 {lab=y}
N 620 140 620 170 {lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNY model=nfet_01v8 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 580 200 560 200 {lab=y}
N 560 200 560 140 {lab=y}
N 560 140 620 140 {lab=y}
N 620 200 660 200 {lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l33 sig_type=std_logic lab=vss}
N 620 230 620 260 {lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=CY model=cap_mim_m3_1 W=22.2 L=22.2 MF=8 spiceprefix=X}
N 720 170 720 140 {lab=y}
N 720 140 620 140 {lab=y}
N 720 230 720 260 {lab=vss}
C {devices/lab_pin.sym} 720 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {shunt, 12/0.5: idles at 200 uA with
its gate high enough that MN1 stays
saturated with vsw at 0.62 V (ff, 1.7 V,
125 C), and sinks milliamps while a
full-scale step pulls 17 switch gates
down onto vsw} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN model=nfet_01v8 W=12 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 600 400 780 400 {lab=drive_fb}
N 820 400 860 400 {lab=vss}
C {devices/lab_pin.sym} 860 400 0 1 {name=l36 sig_type=std_logic lab=vss}
N 820 430 820 460 {lab=vss}
C {devices/lab_pin.sym} 820 460 0 0 {name=l37 sig_type=std_logic lab=vss}
N 820 370 820 300 {lab=vsw}
T {15 pF MIM: a full-scale step's
1.3 pC lifts vsw by under 0.1 V} 1040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CL model=cap_mim_m3_1 W=22.2 L=22.2 MF=15 spiceprefix=X}
N 1000 370 1000 300 {lab=vsw}
N 1000 430 1000 460 {lab=vss}
C {devices/lab_pin.sym} 1000 460 0 0 {name=l38 sig_type=std_logic lab=vss}
N 120 300 820 300 {lab=vsw}
N 820 300 1000 300 {lab=vsw}
N 1000 300 1400 300 {lab=vsw}
