v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two phase clock buffer} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 240 -80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 360 -80 0 0 {name=p4 lab=ckp}
C {devices/opin.sym} 480 -80 0 0 {name=p5 lab=ckn}
C {sky130_fd_pr/pfet_01v8.sym} 60 100 0 0 {name=MP1 model=pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 130 80 150 {lab=c1}
C {devices/lab_pin.sym} 80 150 0 0 {name=l1 sig_type=std_logic lab=c1}
N 40 100 20 100 {lab=clk}
C {devices/lab_pin.sym} 20 100 0 0 {name=l2 sig_type=std_logic lab=clk}
N 80 70 80 50 {lab=vdd}
C {devices/lab_pin.sym} 80 50 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 80 100 100 100 {lab=vdd}
C {devices/lab_pin.sym} 100 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small input load on the clock pin} 0 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MN1 model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 70 460 50 {lab=c1}
C {devices/lab_pin.sym} 460 50 0 0 {name=l5 sig_type=std_logic lab=c1}
N 420 100 400 100 {lab=clk}
C {devices/lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=clk}
N 460 130 460 150 {lab=vss}
C {devices/lab_pin.sym} 460 150 0 0 {name=l7 sig_type=std_logic lab=vss}
N 460 100 480 100 {lab=vss}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small input load on the clock pin} 380 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MP2 model=pfet_01v8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 130 840 150 {lab=c2}
C {devices/lab_pin.sym} 840 150 0 0 {name=l9 sig_type=std_logic lab=c2}
N 800 100 780 100 {lab=c1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=c1}
N 840 70 840 50 {lab=vdd}
C {devices/lab_pin.sym} 840 50 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 840 100 860 100 {lab=vdd}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {fanout of about three} 760 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN2 model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 70 1220 50 {lab=c2}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l13 sig_type=std_logic lab=c2}
N 1180 100 1160 100 {lab=c1}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l14 sig_type=std_logic lab=c1}
N 1220 130 1220 150 {lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l15 sig_type=std_logic lab=vss}
N 1220 100 1240 100 {lab=vss}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {fanout of about three} 1140 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 440 0 0 {name=MP3P model=pfet_01v8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 470 80 490 {lab=c3}
C {devices/lab_pin.sym} 80 490 0 0 {name=l17 sig_type=std_logic lab=c3}
N 40 440 20 440 {lab=c2}
C {devices/lab_pin.sym} 20 440 0 0 {name=l18 sig_type=std_logic lab=c2}
N 80 410 80 390 {lab=vdd}
C {devices/lab_pin.sym} 80 390 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 80 440 100 440 {lab=vdd}
C {devices/lab_pin.sym} 100 440 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {fanout of about three} 0 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 440 0 0 {name=MN3P model=nfet_01v8 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 410 460 390 {lab=c3}
C {devices/lab_pin.sym} 460 390 0 0 {name=l21 sig_type=std_logic lab=c3}
N 420 440 400 440 {lab=c2}
C {devices/lab_pin.sym} 400 440 0 0 {name=l22 sig_type=std_logic lab=c2}
N 460 470 460 490 {lab=vss}
C {devices/lab_pin.sym} 460 490 0 0 {name=l23 sig_type=std_logic lab=vss}
N 460 440 480 440 {lab=vss}
C {devices/lab_pin.sym} 480 440 0 1 {name=l24 sig_type=std_logic lab=vss}
T {fanout of about three} 380 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 440 0 0 {name=MP4P model=pfet_01v8 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 470 840 490 {lab=ckp}
C {devices/lab_pin.sym} 840 490 0 0 {name=l25 sig_type=std_logic lab=ckp}
N 800 440 780 440 {lab=c3}
C {devices/lab_pin.sym} 780 440 0 0 {name=l26 sig_type=std_logic lab=c3}
N 840 410 840 390 {lab=vdd}
C {devices/lab_pin.sym} 840 390 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 840 440 860 440 {lab=vdd}
C {devices/lab_pin.sym} 860 440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives 22 latch drivers and the wire} 760 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MN4P model=nfet_01v8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 410 1220 390 {lab=ckp}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l29 sig_type=std_logic lab=ckp}
N 1180 440 1160 440 {lab=c3}
C {devices/lab_pin.sym} 1160 440 0 0 {name=l30 sig_type=std_logic lab=c3}
N 1220 470 1220 490 {lab=vss}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1220 440 1240 440 {lab=vss}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives 22 latch drivers and the wire} 1140 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 780 0 0 {name=MN3N model=nfet_01v8 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 750 80 730 {lab=c3n}
C {devices/lab_pin.sym} 80 730 0 0 {name=l33 sig_type=std_logic lab=c3n}
N 40 780 20 780 {lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l34 sig_type=std_logic lab=vdd}
N 80 810 80 830 {lab=c2}
C {devices/lab_pin.sym} 80 830 0 0 {name=l35 sig_type=std_logic lab=c2}
N 80 780 100 780 {lab=vss}
C {devices/lab_pin.sym} 100 780 0 1 {name=l36 sig_type=std_logic lab=vss}
T {always on, matches one inverter delay} 0 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 780 0 0 {name=MP3N model=pfet_01v8 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 810 460 830 {lab=c3n}
C {devices/lab_pin.sym} 460 830 0 0 {name=l37 sig_type=std_logic lab=c3n}
N 420 780 400 780 {lab=vss}
C {devices/lab_pin.sym} 400 780 0 0 {name=l38 sig_type=std_logic lab=vss}
N 460 750 460 730 {lab=c2}
C {devices/lab_pin.sym} 460 730 0 0 {name=l39 sig_type=std_logic lab=c2}
N 460 780 480 780 {lab=vdd}
C {devices/lab_pin.sym} 480 780 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {always on, matches one inverter delay} 380 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 780 0 0 {name=MP4N model=pfet_01v8 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 810 840 830 {lab=ckn}
C {devices/lab_pin.sym} 840 830 0 0 {name=l41 sig_type=std_logic lab=ckn}
N 800 780 780 780 {lab=c3n}
C {devices/lab_pin.sym} 780 780 0 0 {name=l42 sig_type=std_logic lab=c3n}
N 840 750 840 730 {lab=vdd}
C {devices/lab_pin.sym} 840 730 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 840 780 860 780 {lab=vdd}
C {devices/lab_pin.sym} 860 780 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives 22 latch drivers and the wire} 760 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MN4N model=nfet_01v8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 750 1220 730 {lab=ckn}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l45 sig_type=std_logic lab=ckn}
N 1180 780 1160 780 {lab=c3n}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l46 sig_type=std_logic lab=c3n}
N 1220 810 1220 830 {lab=vss}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1220 780 1240 780 {lab=vss}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l48 sig_type=std_logic lab=vss}
T {drives 22 latch drivers and the wire} 1140 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1120 0 0 {name=MPXP model=pfet_01v8 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 1150 80 1170 {lab=ckn}
C {devices/lab_pin.sym} 80 1170 0 0 {name=l49 sig_type=std_logic lab=ckn}
N 40 1120 20 1120 {lab=ckp}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l50 sig_type=std_logic lab=ckp}
N 80 1090 80 1070 {lab=vdd}
C {devices/lab_pin.sym} 80 1070 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 80 1120 100 1120 {lab=vdd}
C {devices/lab_pin.sym} 100 1120 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {weak cross link pulls the two edges
together} 0 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1120 0 0 {name=MNXP model=nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 1090 460 1070 {lab=ckn}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l53 sig_type=std_logic lab=ckn}
N 420 1120 400 1120 {lab=ckp}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l54 sig_type=std_logic lab=ckp}
N 460 1150 460 1170 {lab=vss}
C {devices/lab_pin.sym} 460 1170 0 0 {name=l55 sig_type=std_logic lab=vss}
N 460 1120 480 1120 {lab=vss}
C {devices/lab_pin.sym} 480 1120 0 1 {name=l56 sig_type=std_logic lab=vss}
T {weak cross link pulls the two edges
together} 380 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1120 0 0 {name=MPXN model=pfet_01v8 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 1150 840 1170 {lab=ckp}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l57 sig_type=std_logic lab=ckp}
N 800 1120 780 1120 {lab=ckn}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l58 sig_type=std_logic lab=ckn}
N 840 1090 840 1070 {lab=vdd}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 840 1120 860 1120 {lab=vdd}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {weak cross link pulls the two edges
together} 760 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNXN model=nfet_01v8 W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1090 1220 1070 {lab=ckp}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l61 sig_type=std_logic lab=ckp}
N 1180 1120 1160 1120 {lab=ckn}
C {devices/lab_pin.sym} 1160 1120 0 0 {name=l62 sig_type=std_logic lab=ckn}
N 1220 1150 1220 1170 {lab=vss}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l63 sig_type=std_logic lab=vss}
N 1220 1120 1240 1120 {lab=vss}
C {devices/lab_pin.sym} 1240 1120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {weak cross link pulls the two edges
together} 1140 1195 0 0 0.2 0.2 {}
