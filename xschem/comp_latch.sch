v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator latch: StrongARM with an SR hold latch} -100 -200 0 0 0.5 0.5 {}
T {fire high with en high evaluates, fire low precharges; q is held until the next decision} -100 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 1000 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 900 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -100 660 0 0 {name=p4 lab=fire}
C {devices/ipin.sym} -100 440 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -100 480 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 1840 610 0 0 {name=p7 lab=out}
N -100 -40 1840 -40 {lab=vdd}
N -100 1000 1840 1000 {lab=vss}

T {StrongARM} 540 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 0 {name=MPREXA model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 360 70 360 -40 {lab=vdd}
N 360 100 380 100 {lab=vdd}
N 380 100 380 70 {lab=vdd}
N 380 70 360 70 {lab=vdd}
N 320 100 300 100 {lab=go}
C {devices/lab_pin.sym} 300 100 0 0 {name=l1 sig_type=std_logic lab=go}
N 360 130 360 140 {lab=xa}
N 360 140 520 140 {lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MCPP model=pfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 520 70 520 -40 {lab=vdd}
N 520 100 540 100 {lab=vdd}
N 540 100 540 70 {lab=vdd}
N 540 70 520 70 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 1 {name=MCPN model=pfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 740 70 740 -40 {lab=vdd}
N 740 100 720 100 {lab=vdd}
N 720 100 720 70 {lab=vdd}
N 720 70 740 70 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 100 0 1 {name=MPREXB model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 900 70 900 -40 {lab=vdd}
N 900 100 880 100 {lab=vdd}
N 880 100 880 70 {lab=vdd}
N 880 70 900 70 {lab=vdd}
N 940 100 960 100 {lab=go}
C {devices/lab_pin.sym} 960 100 0 1 {name=l2 sig_type=std_logic lab=go}
N 900 130 900 140 {lab=xb}
N 900 140 740 140 {lab=xb}
N 900 140 1020 140 {lab=xb}
T {precharge, minimum size} 200 20 0 0 0.2 0.2 {}
T {precharge, minimum size} 920 20 0 0 0.2 0.2 {}
N 520 130 520 140 {lab=xa}
N 520 140 520 200 {lab=xa}
N 520 200 520 230 {lab=xa}
N 520 200 800 200 {lab=xa}
N 740 130 740 140 {lab=xb}
N 740 140 740 180 {lab=xb}
N 740 180 740 230 {lab=xb}
N 460 180 740 180 {lab=xb}
N 480 100 460 100 {lab=xb}
N 460 100 460 180 {lab=xb}
N 460 180 460 260 {lab=xb}
N 460 260 480 260 {lab=xb}
N 780 100 800 100 {lab=xa}
N 800 100 800 200 {lab=xa}
N 800 200 800 240 {lab=xa}
N 800 240 800 260 {lab=xa}
N 800 260 780 260 {lab=xa}
N 800 240 1000 240 {lab=xa}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MCNP model=nfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 520 260 540 260 {lab=vss}
C {devices/lab_pin.sym} 540 260 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 1 {name=MCNN model=nfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 740 260 720 260 {lab=vss}
C {devices/lab_pin.sym} 720 260 0 0 {name=l4 sig_type=std_logic lab=vss}
T {cross-coupled inverters, 2/0.5:
long so their mismatch adds little
to the input pair's} 560 290 0 0 0.2 0.2 {}
N 520 290 520 380 {lab=ap}
N 520 380 520 410 {lab=ap}
N 740 290 740 380 {lab=an}
N 740 380 740 410 {lab=an}
C {sky130_fd_pr/pfet_01v8.sym} 340 350 0 0 {name=MPREAP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 360 320 360 300 {lab=vdd}
C {devices/lab_pin.sym} 360 300 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 360 350 380 350 {lab=vdd}
N 380 350 380 320 {lab=vdd}
N 380 320 360 320 {lab=vdd}
N 320 350 300 350 {lab=go}
C {devices/lab_pin.sym} 300 350 0 0 {name=l6 sig_type=std_logic lab=go}
N 360 380 520 380 {lab=ap}
C {sky130_fd_pr/pfet_01v8.sym} 920 350 0 1 {name=MPREAN model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 900 320 900 300 {lab=vdd}
C {devices/lab_pin.sym} 900 300 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 900 350 880 350 {lab=vdd}
N 880 350 880 320 {lab=vdd}
N 880 320 900 320 {lab=vdd}
N 940 350 960 350 {lab=go}
C {devices/lab_pin.sym} 960 350 0 1 {name=l8 sig_type=std_logic lab=go}
N 900 380 740 380 {lab=an}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 440 0 0 {name=MINP model=nfet_01v8_lvt W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 440 0 1 {name=MINN model=nfet_01v8_lvt W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -100 440 480 440 {lab=inp}
N 780 440 800 440 {lab=inn}
C {devices/lab_pin.sym} 800 440 0 1 {name=l9 sig_type=std_logic lab=inn}
N 520 440 540 440 {lab=vss}
C {devices/lab_pin.sym} 540 440 0 1 {name=l10 sig_type=std_logic lab=vss}
N 740 440 720 440 {lab=vss}
C {devices/lab_pin.sym} 720 440 0 0 {name=l11 sig_type=std_logic lab=vss}
T {lvt 8/0.5 input pair: the inputs
rest near 0.5 vdd, where a standard
nfet hardly conducts at ss, -40 C} 800 470 0 0 0.2 0.2 {}
N 520 470 520 500 {lab=tail}
N 740 470 740 500 {lab=tail}
N 520 500 600 500 {lab=tail}
N 600 500 740 500 {lab=tail}
N 600 500 600 530 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 580 560 0 0 {name=MTAIL model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 600 590 600 1000 {lab=vss}
N 600 560 620 560 {lab=vss}
N 620 560 620 590 {lab=vss}
N 620 590 600 590 {lab=vss}
N 560 560 540 560 {lab=go}
C {devices/lab_pin.sym} 540 560 0 0 {name=l12 sig_type=std_logic lab=go}
T {tail 2/0.15, fast start} 700 600 0 0 0.2 0.2 {}

T {Fire gate} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 600 0 0 {name=MPAGO model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 570 80 550 {lab=vdd}
C {devices/lab_pin.sym} 80 550 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 80 600 100 600 {lab=vdd}
C {devices/lab_pin.sym} 100 600 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 600 0 0 {name=MPBGO model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 300 570 300 550 {lab=vdd}
C {devices/lab_pin.sym} 300 550 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 300 600 320 600 {lab=vdd}
C {devices/lab_pin.sym} 320 600 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 260 600 240 600 {lab=en}
C {devices/lab_pin.sym} 240 600 0 0 {name=l17 sig_type=std_logic lab=en}
N 80 630 80 660 {lab=go_b}
N 300 630 300 660 {lab=go_b}
N 80 660 300 660 {lab=go_b}
N 300 660 360 660 {lab=go_b}
N 80 660 80 690 {lab=go_b}
C {sky130_fd_pr/nfet_01v8.sym} 60 720 0 0 {name=MNAGO model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 720 100 720 {lab=vss}
C {devices/lab_pin.sym} 100 720 0 1 {name=l18 sig_type=std_logic lab=vss}
N 80 750 80 790 {lab=go_s}
C {sky130_fd_pr/nfet_01v8.sym} 60 820 0 0 {name=MNBGO model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 850 80 1000 {lab=vss}
N 80 820 100 820 {lab=vss}
C {devices/lab_pin.sym} 100 820 0 1 {name=l19 sig_type=std_logic lab=vss}
N 40 820 20 820 {lab=en}
C {devices/lab_pin.sym} 20 820 0 0 {name=l20 sig_type=std_logic lab=en}
N 40 600 20 600 {lab=fire}
N 20 600 20 660 {lab=fire}
N 20 660 20 720 {lab=fire}
N 20 720 40 720 {lab=fire}
N -100 660 20 660 {lab=fire}
C {sky130_fd_pr/pfet_01v8.sym} 400 660 0 0 {name=MPGO model=pfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 420 630 420 610 {lab=vdd}
C {devices/lab_pin.sym} 420 610 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 420 660 440 660 {lab=vdd}
C {devices/lab_pin.sym} 440 660 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MNGO model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 420 790 420 1000 {lab=vss}
N 420 760 440 760 {lab=vss}
C {devices/lab_pin.sym} 440 760 0 1 {name=l23 sig_type=std_logic lab=vss}
N 380 660 360 660 {lab=go_b}
N 360 660 360 760 {lab=go_b}
N 360 760 380 760 {lab=go_b}
N 420 690 420 710 {lab=go}
N 420 710 420 730 {lab=go}
N 420 710 480 710 {lab=go}
C {devices/lab_pin.sym} 480 710 0 1 {name=l24 sig_type=std_logic lab=go}
T {NAND and inverter: go is
fire and en, 2/0.15 drives
the tail and four precharge
gates} 120 860 0 0 0.2 0.2 {}

T {Inverters} 1020 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=MPYB model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1080 70 1080 -40 {lab=vdd}
N 1080 100 1100 100 {lab=vdd}
N 1100 100 1100 70 {lab=vdd}
N 1100 70 1080 70 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 200 0 0 {name=MNYB model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1080 230 1080 250 {lab=vss}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l25 sig_type=std_logic lab=vss}
N 1080 200 1100 200 {lab=vss}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1040 100 1020 100 {lab=xb}
N 1020 100 1020 140 {lab=xb}
N 1020 140 1020 200 {lab=xb}
N 1020 200 1040 200 {lab=xb}
N 1080 130 1080 150 {lab=yb}
N 1080 150 1080 170 {lab=yb}
N 1080 150 1200 150 {lab=yb}
C {sky130_fd_pr/pfet_01v8.sym} 1060 360 0 0 {name=MPYA model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1080 330 1080 310 {lab=vdd}
C {devices/lab_pin.sym} 1080 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 1080 360 1100 360 {lab=vdd}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 460 0 0 {name=MNYA model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1080 490 1080 1000 {lab=vss}
N 1080 460 1100 460 {lab=vss}
C {devices/lab_pin.sym} 1100 460 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1040 360 1000 360 {lab=xa}
N 1000 240 1000 360 {lab=xa}
N 1000 360 1000 460 {lab=xa}
N 1000 460 1040 460 {lab=xa}
N 1080 390 1080 410 {lab=ya}
N 1080 410 1080 430 {lab=ya}
N 1080 410 1140 410 {lab=ya}
N 1140 410 1140 530 {lab=ya}
N 1140 530 1200 530 {lab=ya}
T {equal loads on xa and xb} 1120 500 0 0 0.2 0.2 {}

T {SR hold latch} 1240 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 60 0 0 {name=MPASRQ model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1280 30 1280 -40 {lab=vdd}
N 1280 60 1300 60 {lab=vdd}
N 1300 60 1300 30 {lab=vdd}
N 1300 30 1280 30 {lab=vdd}
N 1280 90 1280 120 {lab=srq_s}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 1 {name=MPBSRQ model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1280 150 1260 150 {lab=vdd}
C {devices/lab_pin.sym} 1260 150 0 0 {name=l30 sig_type=std_logic lab=vdd}
N 1280 180 1280 210 {lab=q}
N 1280 210 1280 230 {lab=q}
N 1280 210 1420 210 {lab=q}
N 1420 210 1420 230 {lab=q}
N 1420 210 1520 210 {lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MNASRQ model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1280 290 1280 310 {lab=vss}
C {devices/lab_pin.sym} 1280 310 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1280 260 1300 260 {lab=vss}
N 1300 260 1300 290 {lab=vss}
N 1300 290 1280 290 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 1 {name=MNBSRQ model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1420 290 1420 310 {lab=vss}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1420 260 1400 260 {lab=vss}
N 1400 260 1400 290 {lab=vss}
N 1400 290 1420 290 {lab=vss}
N 1240 60 1200 60 {lab=yb}
N 1200 60 1200 150 {lab=yb}
N 1200 150 1200 260 {lab=yb}
N 1200 260 1240 260 {lab=yb}
N 1320 150 1480 150 {lab=q_b}
N 1480 150 1480 260 {lab=q_b}
N 1460 260 1480 260 {lab=q_b}
N 1480 260 1480 590 {lab=q_b}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPASRB model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1280 410 1280 390 {lab=vdd}
C {devices/lab_pin.sym} 1280 390 0 0 {name=l34 sig_type=std_logic lab=vdd}
N 1280 440 1300 440 {lab=vdd}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1280 470 1280 500 {lab=srb_s}
C {sky130_fd_pr/pfet_01v8.sym} 1300 530 0 1 {name=MPBSRB model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1280 530 1260 530 {lab=vdd}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 1280 560 1280 590 {lab=q_b}
N 1280 590 1280 610 {lab=q_b}
N 1280 590 1420 590 {lab=q_b}
N 1420 590 1420 610 {lab=q_b}
N 1420 590 1480 590 {lab=q_b}
N 1480 590 1640 590 {lab=q_b}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MNASRB model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1280 670 1280 1000 {lab=vss}
N 1280 640 1300 640 {lab=vss}
N 1300 640 1300 670 {lab=vss}
N 1300 670 1280 670 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 1 {name=MNBSRB model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1420 670 1420 1000 {lab=vss}
N 1420 640 1400 640 {lab=vss}
N 1400 640 1400 670 {lab=vss}
N 1400 670 1420 670 {lab=vss}
N 1240 440 1200 440 {lab=ya}
N 1200 440 1200 530 {lab=ya}
N 1200 530 1200 640 {lab=ya}
N 1200 640 1240 640 {lab=ya}
N 1320 530 1520 530 {lab=q}
N 1520 210 1520 530 {lab=q}
N 1520 530 1520 640 {lab=q}
N 1460 640 1520 640 {lab=q}
T {two NOR gates: q follows
the decision and holds it
while the StrongARM
precharges} 1310 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 260 0 0 {name=MCLEAR model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1520 210 1660 210 {lab=q}
N 1660 210 1660 230 {lab=q}
N 1660 290 1660 310 {lab=vss}
C {devices/lab_pin.sym} 1660 310 0 0 {name=l38 sig_type=std_logic lab=vss}
N 1660 260 1680 260 {lab=vss}
C {devices/lab_pin.sym} 1680 260 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1620 260 1600 260 {lab=en_b}
C {devices/lab_pin.sym} 1600 260 0 0 {name=l40 sig_type=std_logic lab=en_b}
T {clears q while en is low,
so the latch never rests
half way} 1600 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 560 0 0 {name=MPOUT model=pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1700 530 1700 510 {lab=vdd}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l46 sig_type=std_logic lab=vdd}
N 1700 560 1720 560 {lab=vdd}
C {devices/lab_pin.sym} 1720 560 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MNOUT model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1700 690 1700 710 {lab=vss}
C {devices/lab_pin.sym} 1700 710 0 0 {name=l48 sig_type=std_logic lab=vss}
N 1700 660 1720 660 {lab=vss}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1660 560 1640 560 {lab=q_b}
N 1640 560 1640 590 {lab=q_b}
N 1640 590 1640 660 {lab=q_b}
N 1640 660 1660 660 {lab=q_b}
N 1700 590 1700 610 {lab=out}
N 1700 610 1700 630 {lab=out}
N 1700 610 1840 610 {lab=out}
T {output to the logic,
twice the SR drive} 1740 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 820 0 0 {name=MPEN model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1680 790 1680 770 {lab=vdd}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 1680 820 1700 820 {lab=vdd}
C {devices/lab_pin.sym} 1700 820 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 920 0 0 {name=MNEN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1680 950 1680 1000 {lab=vss}
N 1680 920 1700 920 {lab=vss}
C {devices/lab_pin.sym} 1700 920 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1640 820 1620 820 {lab=en}
N 1620 820 1620 870 {lab=en}
N 1620 870 1620 920 {lab=en}
N 1620 920 1640 920 {lab=en}
N 1620 870 1600 870 {lab=en}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l44 sig_type=std_logic lab=en}
N 1680 850 1680 870 {lab=en_b}
N 1680 870 1680 890 {lab=en_b}
N 1680 870 1720 870 {lab=en_b}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l45 sig_type=std_logic lab=en_b}
T {en_b for the clear} 1500 940 0 0 0.2 0.2 {}
