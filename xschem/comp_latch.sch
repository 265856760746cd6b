v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with set reset hold} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 240 -80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 360 -80 0 0 {name=p4 lab=fire}
C {devices/ipin.sym} 480 -80 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 600 -80 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 720 -80 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 60 100 0 0 {name=MPAGO model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 130 80 150 {lab=go_b}
C {devices/lab_pin.sym} 80 150 0 0 {name=l1 sig_type=std_logic lab=go_b}
N 40 100 20 100 {lab=fire}
C {devices/lab_pin.sym} 20 100 0 0 {name=l2 sig_type=std_logic lab=fire}
N 80 70 80 50 {lab=vdd}
C {devices/lab_pin.sym} 80 50 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 80 100 100 100 {lab=vdd}
C {devices/lab_pin.sym} 100 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {logic only} 0 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 0 {name=MPBGO model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 130 460 150 {lab=go_b}
C {devices/lab_pin.sym} 460 150 0 0 {name=l5 sig_type=std_logic lab=go_b}
N 420 100 400 100 {lab=en}
C {devices/lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=en}
N 460 70 460 50 {lab=vdd}
C {devices/lab_pin.sym} 460 50 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 460 100 480 100 {lab=vdd}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {logic only} 380 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MNAGO model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 70 840 50 {lab=go_b}
C {devices/lab_pin.sym} 840 50 0 0 {name=l9 sig_type=std_logic lab=go_b}
N 800 100 780 100 {lab=fire}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=fire}
N 840 130 840 150 {lab=go_s}
C {devices/lab_pin.sym} 840 150 0 0 {name=l11 sig_type=std_logic lab=go_s}
N 840 100 860 100 {lab=vss}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {logic only} 760 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNBGO model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 70 1220 50 {lab=go_s}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l13 sig_type=std_logic lab=go_s}
N 1180 100 1160 100 {lab=en}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l14 sig_type=std_logic lab=en}
N 1220 130 1220 150 {lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l15 sig_type=std_logic lab=vss}
N 1220 100 1240 100 {lab=vss}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {logic only} 1140 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 440 0 0 {name=MPGO model=pfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 470 80 490 {lab=go}
C {devices/lab_pin.sym} 80 490 0 0 {name=l17 sig_type=std_logic lab=go}
N 40 440 20 440 {lab=go_b}
C {devices/lab_pin.sym} 20 440 0 0 {name=l18 sig_type=std_logic lab=go_b}
N 80 410 80 390 {lab=vdd}
C {devices/lab_pin.sym} 80 390 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 80 440 100 440 {lab=vdd}
C {devices/lab_pin.sym} 100 440 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives the tail and four precharge gates} 0 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 440 0 0 {name=MNGO model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 410 460 390 {lab=go}
C {devices/lab_pin.sym} 460 390 0 0 {name=l21 sig_type=std_logic lab=go}
N 420 440 400 440 {lab=go_b}
C {devices/lab_pin.sym} 400 440 0 0 {name=l22 sig_type=std_logic lab=go_b}
N 460 470 460 490 {lab=vss}
C {devices/lab_pin.sym} 460 490 0 0 {name=l23 sig_type=std_logic lab=vss}
N 460 440 480 440 {lab=vss}
C {devices/lab_pin.sym} 480 440 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drives the tail and four precharge gates} 380 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 440 0 0 {name=MTAIL model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 410 840 390 {lab=tail}
C {devices/lab_pin.sym} 840 390 0 0 {name=l25 sig_type=std_logic lab=tail}
N 800 440 780 440 {lab=go}
C {devices/lab_pin.sym} 780 440 0 0 {name=l26 sig_type=std_logic lab=go}
N 840 470 840 490 {lab=vss}
C {devices/lab_pin.sym} 840 490 0 0 {name=l27 sig_type=std_logic lab=vss}
N 840 440 860 440 {lab=vss}
C {devices/lab_pin.sym} 860 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {sets the integration current} 760 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MINP model=nfet_01v8 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 410 1220 390 {lab=ap}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l29 sig_type=std_logic lab=ap}
N 1180 440 1160 440 {lab=inp}
C {devices/lab_pin.sym} 1160 440 0 0 {name=l30 sig_type=std_logic lab=inp}
N 1220 470 1220 490 {lab=tail}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l31 sig_type=std_logic lab=tail}
N 1220 440 1240 440 {lab=vss}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {8/0.5 for offset and speed} 1140 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 780 0 0 {name=MINN model=nfet_01v8 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 750 80 730 {lab=an}
C {devices/lab_pin.sym} 80 730 0 0 {name=l33 sig_type=std_logic lab=an}
N 40 780 20 780 {lab=inn}
C {devices/lab_pin.sym} 20 780 0 0 {name=l34 sig_type=std_logic lab=inn}
N 80 810 80 830 {lab=tail}
C {devices/lab_pin.sym} 80 830 0 0 {name=l35 sig_type=std_logic lab=tail}
N 80 780 100 780 {lab=vss}
C {devices/lab_pin.sym} 100 780 0 1 {name=l36 sig_type=std_logic lab=vss}
T {8/0.5 for offset and speed} 0 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=MCNP model=nfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 750 460 730 {lab=xa}
C {devices/lab_pin.sym} 460 730 0 0 {name=l37 sig_type=std_logic lab=xa}
N 420 780 400 780 {lab=xb}
C {devices/lab_pin.sym} 400 780 0 0 {name=l38 sig_type=std_logic lab=xb}
N 460 810 460 830 {lab=ap}
C {devices/lab_pin.sym} 460 830 0 0 {name=l39 sig_type=std_logic lab=ap}
N 460 780 480 780 {lab=vss}
C {devices/lab_pin.sym} 480 780 0 1 {name=l40 sig_type=std_logic lab=vss}
T {long regeneration pair, its mismatch adds
to the offset} 380 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 780 0 0 {name=MCNN model=nfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 750 840 730 {lab=xb}
C {devices/lab_pin.sym} 840 730 0 0 {name=l41 sig_type=std_logic lab=xb}
N 800 780 780 780 {lab=xa}
C {devices/lab_pin.sym} 780 780 0 0 {name=l42 sig_type=std_logic lab=xa}
N 840 810 840 830 {lab=an}
C {devices/lab_pin.sym} 840 830 0 0 {name=l43 sig_type=std_logic lab=an}
N 840 780 860 780 {lab=vss}
C {devices/lab_pin.sym} 860 780 0 1 {name=l44 sig_type=std_logic lab=vss}
T {long regeneration pair, its mismatch adds
to the offset} 760 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MCPP model=pfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 810 1220 830 {lab=xa}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l45 sig_type=std_logic lab=xa}
N 1180 780 1160 780 {lab=xb}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l46 sig_type=std_logic lab=xb}
N 1220 750 1220 730 {lab=vdd}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 1220 780 1240 780 {lab=vdd}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {long regeneration pair, its mismatch adds
to the offset} 1140 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1120 0 0 {name=MCPN model=pfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 1150 80 1170 {lab=xb}
C {devices/lab_pin.sym} 80 1170 0 0 {name=l49 sig_type=std_logic lab=xb}
N 40 1120 20 1120 {lab=xa}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l50 sig_type=std_logic lab=xa}
N 80 1090 80 1070 {lab=vdd}
C {devices/lab_pin.sym} 80 1070 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 80 1120 100 1120 {lab=vdd}
C {devices/lab_pin.sym} 100 1120 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {long regeneration pair, its mismatch adds
to the offset} 0 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1120 0 0 {name=MPREXA model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 1150 460 1170 {lab=xa}
C {devices/lab_pin.sym} 460 1170 0 0 {name=l53 sig_type=std_logic lab=xa}
N 420 1120 400 1120 {lab=go}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l54 sig_type=std_logic lab=go}
N 460 1090 460 1070 {lab=vdd}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 460 1120 480 1120 {lab=vdd}
C {devices/lab_pin.sym} 480 1120 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {precharge} 380 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1120 0 0 {name=MPREXB model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 1150 840 1170 {lab=xb}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l57 sig_type=std_logic lab=xb}
N 800 1120 780 1120 {lab=go}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l58 sig_type=std_logic lab=go}
N 840 1090 840 1070 {lab=vdd}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 840 1120 860 1120 {lab=vdd}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {precharge} 760 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=MPREAP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1150 1220 1170 {lab=ap}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l61 sig_type=std_logic lab=ap}
N 1180 1120 1160 1120 {lab=go}
C {devices/lab_pin.sym} 1160 1120 0 0 {name=l62 sig_type=std_logic lab=go}
N 1220 1090 1220 1070 {lab=vdd}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 1220 1120 1240 1120 {lab=vdd}
C {devices/lab_pin.sym} 1240 1120 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {precharge} 1140 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1460 0 0 {name=MPREAN model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 1490 80 1510 {lab=an}
C {devices/lab_pin.sym} 80 1510 0 0 {name=l65 sig_type=std_logic lab=an}
N 40 1460 20 1460 {lab=go}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l66 sig_type=std_logic lab=go}
N 80 1430 80 1410 {lab=vdd}
C {devices/lab_pin.sym} 80 1410 0 0 {name=l67 sig_type=std_logic lab=vdd}
N 80 1460 100 1460 {lab=vdd}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {precharge} 0 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1460 0 0 {name=MPYA model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 1490 460 1510 {lab=ya}
C {devices/lab_pin.sym} 460 1510 0 0 {name=l69 sig_type=std_logic lab=ya}
N 420 1460 400 1460 {lab=xa}
C {devices/lab_pin.sym} 400 1460 0 0 {name=l70 sig_type=std_logic lab=xa}
N 460 1430 460 1410 {lab=vdd}
C {devices/lab_pin.sym} 460 1410 0 0 {name=l71 sig_type=std_logic lab=vdd}
N 460 1460 480 1460 {lab=vdd}
C {devices/lab_pin.sym} 480 1460 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {equal load on both sides} 380 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1460 0 0 {name=MNYA model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 1430 840 1410 {lab=ya}
C {devices/lab_pin.sym} 840 1410 0 0 {name=l73 sig_type=std_logic lab=ya}
N 800 1460 780 1460 {lab=xa}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l74 sig_type=std_logic lab=xa}
N 840 1490 840 1510 {lab=vss}
C {devices/lab_pin.sym} 840 1510 0 0 {name=l75 sig_type=std_logic lab=vss}
N 840 1460 860 1460 {lab=vss}
C {devices/lab_pin.sym} 860 1460 0 1 {name=l76 sig_type=std_logic lab=vss}
T {equal load on both sides} 760 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1460 0 0 {name=MPYB model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1490 1220 1510 {lab=yb}
C {devices/lab_pin.sym} 1220 1510 0 0 {name=l77 sig_type=std_logic lab=yb}
N 1180 1460 1160 1460 {lab=xb}
C {devices/lab_pin.sym} 1160 1460 0 0 {name=l78 sig_type=std_logic lab=xb}
N 1220 1430 1220 1410 {lab=vdd}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l79 sig_type=std_logic lab=vdd}
N 1220 1460 1240 1460 {lab=vdd}
C {devices/lab_pin.sym} 1240 1460 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {equal load on both sides} 1140 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1800 0 0 {name=MNYB model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 1770 80 1750 {lab=yb}
C {devices/lab_pin.sym} 80 1750 0 0 {name=l81 sig_type=std_logic lab=yb}
N 40 1800 20 1800 {lab=xb}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l82 sig_type=std_logic lab=xb}
N 80 1830 80 1850 {lab=vss}
C {devices/lab_pin.sym} 80 1850 0 0 {name=l83 sig_type=std_logic lab=vss}
N 80 1800 100 1800 {lab=vss}
C {devices/lab_pin.sym} 100 1800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {equal load on both sides} 0 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1800 0 0 {name=MPASRQ model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 1830 460 1850 {lab=srq_s}
C {devices/lab_pin.sym} 460 1850 0 0 {name=l85 sig_type=std_logic lab=srq_s}
N 420 1800 400 1800 {lab=yb}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l86 sig_type=std_logic lab=yb}
N 460 1770 460 1750 {lab=vdd}
C {devices/lab_pin.sym} 460 1750 0 0 {name=l87 sig_type=std_logic lab=vdd}
N 460 1800 480 1800 {lab=vdd}
C {devices/lab_pin.sym} 480 1800 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {holds the decision while precharged} 380 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1800 0 0 {name=MPBSRQ model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 1830 840 1850 {lab=q}
C {devices/lab_pin.sym} 840 1850 0 0 {name=l89 sig_type=std_logic lab=q}
N 800 1800 780 1800 {lab=q_b}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l90 sig_type=std_logic lab=q_b}
N 840 1770 840 1750 {lab=srq_s}
C {devices/lab_pin.sym} 840 1750 0 0 {name=l91 sig_type=std_logic lab=srq_s}
N 840 1800 860 1800 {lab=vdd}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {holds the decision while precharged} 760 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNASRQ model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1770 1220 1750 {lab=q}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l93 sig_type=std_logic lab=q}
N 1180 1800 1160 1800 {lab=yb}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l94 sig_type=std_logic lab=yb}
N 1220 1830 1220 1850 {lab=vss}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l95 sig_type=std_logic lab=vss}
N 1220 1800 1240 1800 {lab=vss}
C {devices/lab_pin.sym} 1240 1800 0 1 {name=l96 sig_type=std_logic lab=vss}
T {holds the decision while precharged} 1140 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2140 0 0 {name=MNBSRQ model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 2110 80 2090 {lab=q}
C {devices/lab_pin.sym} 80 2090 0 0 {name=l97 sig_type=std_logic lab=q}
N 40 2140 20 2140 {lab=q_b}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l98 sig_type=std_logic lab=q_b}
N 80 2170 80 2190 {lab=vss}
C {devices/lab_pin.sym} 80 2190 0 0 {name=l99 sig_type=std_logic lab=vss}
N 80 2140 100 2140 {lab=vss}
C {devices/lab_pin.sym} 100 2140 0 1 {name=l100 sig_type=std_logic lab=vss}
T {holds the decision while precharged} 0 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2140 0 0 {name=MPASRB model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 2170 460 2190 {lab=srb_s}
C {devices/lab_pin.sym} 460 2190 0 0 {name=l101 sig_type=std_logic lab=srb_s}
N 420 2140 400 2140 {lab=ya}
C {devices/lab_pin.sym} 400 2140 0 0 {name=l102 sig_type=std_logic lab=ya}
N 460 2110 460 2090 {lab=vdd}
C {devices/lab_pin.sym} 460 2090 0 0 {name=l103 sig_type=std_logic lab=vdd}
N 460 2140 480 2140 {lab=vdd}
C {devices/lab_pin.sym} 480 2140 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {holds the decision while precharged} 380 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2140 0 0 {name=MPBSRB model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 2170 840 2190 {lab=q_b}
C {devices/lab_pin.sym} 840 2190 0 0 {name=l105 sig_type=std_logic lab=q_b}
N 800 2140 780 2140 {lab=q}
C {devices/lab_pin.sym} 780 2140 0 0 {name=l106 sig_type=std_logic lab=q}
N 840 2110 840 2090 {lab=srb_s}
C {devices/lab_pin.sym} 840 2090 0 0 {name=l107 sig_type=std_logic lab=srb_s}
N 840 2140 860 2140 {lab=vdd}
C {devices/lab_pin.sym} 860 2140 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {holds the decision while precharged} 760 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2140 0 0 {name=MNASRB model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 2110 1220 2090 {lab=q_b}
C {devices/lab_pin.sym} 1220 2090 0 0 {name=l109 sig_type=std_logic lab=q_b}
N 1180 2140 1160 2140 {lab=ya}
C {devices/lab_pin.sym} 1160 2140 0 0 {name=l110 sig_type=std_logic lab=ya}
N 1220 2170 1220 2190 {lab=vss}
C {devices/lab_pin.sym} 1220 2190 0 0 {name=l111 sig_type=std_logic lab=vss}
N 1220 2140 1240 2140 {lab=vss}
C {devices/lab_pin.sym} 1240 2140 0 1 {name=l112 sig_type=std_logic lab=vss}
T {holds the decision while precharged} 1140 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2480 0 0 {name=MNBSRB model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 2450 80 2430 {lab=q_b}
C {devices/lab_pin.sym} 80 2430 0 0 {name=l113 sig_type=std_logic lab=q_b}
N 40 2480 20 2480 {lab=q}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l114 sig_type=std_logic lab=q}
N 80 2510 80 2530 {lab=vss}
C {devices/lab_pin.sym} 80 2530 0 0 {name=l115 sig_type=std_logic lab=vss}
N 80 2480 100 2480 {lab=vss}
C {devices/lab_pin.sym} 100 2480 0 1 {name=l116 sig_type=std_logic lab=vss}
T {holds the decision while precharged} 0 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2480 0 0 {name=MPEN model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 2510 460 2530 {lab=en_b}
C {devices/lab_pin.sym} 460 2530 0 0 {name=l117 sig_type=std_logic lab=en_b}
N 420 2480 400 2480 {lab=en}
C {devices/lab_pin.sym} 400 2480 0 0 {name=l118 sig_type=std_logic lab=en}
N 460 2450 460 2430 {lab=vdd}
C {devices/lab_pin.sym} 460 2430 0 0 {name=l119 sig_type=std_logic lab=vdd}
N 460 2480 480 2480 {lab=vdd}
C {devices/lab_pin.sym} 480 2480 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {logic only} 380 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2480 0 0 {name=MNEN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 2450 840 2430 {lab=en_b}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l121 sig_type=std_logic lab=en_b}
N 800 2480 780 2480 {lab=en}
C {devices/lab_pin.sym} 780 2480 0 0 {name=l122 sig_type=std_logic lab=en}
N 840 2510 840 2530 {lab=vss}
C {devices/lab_pin.sym} 840 2530 0 0 {name=l123 sig_type=std_logic lab=vss}
N 840 2480 860 2480 {lab=vss}
C {devices/lab_pin.sym} 860 2480 0 1 {name=l124 sig_type=std_logic lab=vss}
T {logic only} 760 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2480 0 0 {name=MCLEAR model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 2450 1220 2430 {lab=q}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l125 sig_type=std_logic lab=q}
N 1180 2480 1160 2480 {lab=en_b}
C {devices/lab_pin.sym} 1160 2480 0 0 {name=l126 sig_type=std_logic lab=en_b}
N 1220 2510 1220 2530 {lab=vss}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l127 sig_type=std_logic lab=vss}
N 1220 2480 1240 2480 {lab=vss}
C {devices/lab_pin.sym} 1240 2480 0 1 {name=l128 sig_type=std_logic lab=vss}
T {clears the hold latch while en is low, so
it never rests half way} 1140 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2820 0 0 {name=MPOUT model=pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 2850 80 2870 {lab=out}
C {devices/lab_pin.sym} 80 2870 0 0 {name=l129 sig_type=std_logic lab=out}
N 40 2820 20 2820 {lab=q_b}
C {devices/lab_pin.sym} 20 2820 0 0 {name=l130 sig_type=std_logic lab=q_b}
N 80 2790 80 2770 {lab=vdd}
C {devices/lab_pin.sym} 80 2770 0 0 {name=l131 sig_type=std_logic lab=vdd}
N 80 2820 100 2820 {lab=vdd}
C {devices/lab_pin.sym} 100 2820 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {output to the logic} 0 2895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2820 0 0 {name=MNOUT model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 2790 460 2770 {lab=out}
C {devices/lab_pin.sym} 460 2770 0 0 {name=l133 sig_type=std_logic lab=out}
N 420 2820 400 2820 {lab=q_b}
C {devices/lab_pin.sym} 400 2820 0 0 {name=l134 sig_type=std_logic lab=q_b}
N 460 2850 460 2870 {lab=vss}
C {devices/lab_pin.sym} 460 2870 0 0 {name=l135 sig_type=std_logic lab=vss}
N 460 2820 480 2820 {lab=vss}
C {devices/lab_pin.sym} 480 2820 0 1 {name=l136 sig_type=std_logic lab=vss}
T {output to the logic} 380 2895 0 0 0.2 0.2 {}
