v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim current DAC of one unary cell} -100 -840 0 0 0.4 0.4 {}
T {Bits of 0.5, 1, 2 and 4 LSB and the 0.25 LSB pedestal. Each source either feeds out or dumps to vss, so it never turns off.} -100 -790 0 0 0.2 0.2 {}
C {devices/iopin.sym} 100 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 250 0 0 {name=p9 lab=vss}
C {devices/ipin.sym} -100 -560 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} -100 -500 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -100 -440 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -100 -380 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} -100 -320 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -100 -260 0 0 {name=p7 lab=pedb}
C {devices/iopin.sym} 4500 150 0 0 {name=p8 lab=out}
N 100 -700 4400 -700 {lab=vdd}
N 580 150 4500 150 {lab=out}

T {half LSB} 400 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -580 0 0 {name=MSt0_0 L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=MSt0_1 L=0.9 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two LSB units in series} 490 -610 0 0 0.2 0.2 {}
T {shortened to 0.9 um,
restores the ratio
lost to body effect} 490 -510 0 0 0.2 0.2 {}
N 420 -700 420 -610 {lab=vdd}
N 420 -550 420 -510 {lab=xt0_0}
N 420 -450 420 -60 {lab=xt0}
N 380 -580 350 -580 {lab=vbp}
C {devices/lab_pin.sym} 350 -580 0 0 {name=l1 sig_type=std_logic lab=vbp}
N 380 -480 350 -480 {lab=vbp}
C {devices/lab_pin.sym} 350 -480 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 420 -580 450 -580 {lab=vdd}
C {devices/lab_pin.sym} 450 -580 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 420 -480 450 -480 {lab=vdd}
C {devices/lab_pin.sym} 450 -480 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 300 -60 580 -60 {lab=xt0}
N 300 -60 300 -30 {lab=xt0}
N 580 -60 580 -30 {lab=xt0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 0 0 0 {name=MOFFt0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 1 {name=MONt0 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 260 0 220 0 {lab=t0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=t0}
N 300 0 330 0 {lab=vdd}
C {devices/lab_pin.sym} 330 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 580 0 550 0 {lab=vdd}
C {devices/lab_pin.sym} 550 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 300 30 300 70 {lab=vss}
C {devices/lab_pin.sym} 300 70 0 0 {name=l8 sig_type=std_logic lab=vss}
N 580 30 580 150 {lab=out}
T {dump, keeps the
source on} 20 40 0 0 0.2 0.2 {}
T {scaled with weight,
drop of a few mV} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -580 0 0 {name=MIPt0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -460 0 0 {name=MINt0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 760 -700 760 -610 {lab=vdd}
N 760 -550 760 -490 {lab=t0b}
N 720 -580 720 -460 {lab=t0}
N 720 -520 680 -520 {lab=t0}
C {devices/lab_pin.sym} 680 -520 0 0 {name=l9 sig_type=std_logic lab=t0}
N 760 -430 760 -400 {lab=vss}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l10 sig_type=std_logic lab=vss}
N 760 -580 790 -580 {lab=vdd}
C {devices/lab_pin.sym} 790 -580 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 760 -460 790 -460 {lab=vss}
C {devices/lab_pin.sym} 790 -460 0 1 {name=l12 sig_type=std_logic lab=vss}
N 760 -520 860 -520 {lab=t0b}
N 860 -520 860 0 {lab=t0b}
N 860 0 620 0 {lab=t0b}
T {minimum inverter} 900 -600 0 0 0.2 0.2 {}

T {one LSB} 1300 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -580 0 0 {name=MSt1_0 L=1.0 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -480 0 0 {name=MSt1_1 L=1.0 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two units in series, twice in
parallel: one LSB at four units' area,
so the carry from code 7 to 8 matches
within about 0.08 LSB (sigma)} 1390 -610 0 0 0.2 0.2 {}
N 1320 -700 1320 -610 {lab=vdd}
N 1320 -550 1320 -510 {lab=xt1_0}
N 1320 -450 1320 -60 {lab=xt1}
N 1280 -480 1250 -480 {lab=vbp}
C {devices/lab_pin.sym} 1250 -480 0 0 {name=lg1 sig_type=std_logic lab=vbp}
N 1320 -480 1350 -480 {lab=vdd}
C {devices/lab_pin.sym} 1350 -480 0 1 {name=lw1 sig_type=std_logic lab=vdd}
N 1280 -580 1250 -580 {lab=vbp}
C {devices/lab_pin.sym} 1250 -580 0 0 {name=l13 sig_type=std_logic lab=vbp}
N 1320 -580 1350 -580 {lab=vdd}
C {devices/lab_pin.sym} 1350 -580 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 1200 -60 1480 -60 {lab=xt1}
N 1200 -60 1200 -30 {lab=xt1}
N 1480 -60 1480 -30 {lab=xt1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 0 0 0 {name=MOFFt1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 1 {name=MONt1 L=0.35 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1160 0 1120 0 {lab=t1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l15 sig_type=std_logic lab=t1}
N 1200 0 1230 0 {lab=vdd}
C {devices/lab_pin.sym} 1230 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 1480 0 1450 0 {lab=vdd}
C {devices/lab_pin.sym} 1450 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1200 30 1200 70 {lab=vss}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1480 30 1480 150 {lab=out}
T {dump} 960 40 0 0 0.2 0.2 {}
T {scaled with weight} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -580 0 0 {name=MIPt1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -460 0 0 {name=MINt1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1660 -700 1660 -610 {lab=vdd}
N 1660 -550 1660 -490 {lab=t1b}
N 1620 -580 1620 -460 {lab=t1}
N 1620 -520 1580 -520 {lab=t1}
C {devices/lab_pin.sym} 1580 -520 0 0 {name=l19 sig_type=std_logic lab=t1}
N 1660 -430 1660 -400 {lab=vss}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1660 -580 1690 -580 {lab=vdd}
C {devices/lab_pin.sym} 1690 -580 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1660 -460 1690 -460 {lab=vss}
C {devices/lab_pin.sym} 1690 -460 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1660 -520 1760 -520 {lab=t1b}
N 1760 -520 1760 0 {lab=t1b}
N 1760 0 1520 0 {lab=t1b}

T {two LSB} 2200 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -580 0 0 {name=MSt2_0 L=1.0 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -480 0 0 {name=MSt2_1 L=1.0 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two in series, four in parallel} 2290 -610 0 0 0.2 0.2 {}
N 2220 -700 2220 -610 {lab=vdd}
N 2220 -550 2220 -510 {lab=xt2_0}
N 2220 -450 2220 -60 {lab=xt2}
N 2180 -480 2150 -480 {lab=vbp}
C {devices/lab_pin.sym} 2150 -480 0 0 {name=lg2 sig_type=std_logic lab=vbp}
N 2220 -480 2250 -480 {lab=vdd}
C {devices/lab_pin.sym} 2250 -480 0 1 {name=lw2 sig_type=std_logic lab=vdd}
N 2180 -580 2150 -580 {lab=vbp}
C {devices/lab_pin.sym} 2150 -580 0 0 {name=l23 sig_type=std_logic lab=vbp}
N 2220 -580 2250 -580 {lab=vdd}
C {devices/lab_pin.sym} 2250 -580 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 2100 -60 2380 -60 {lab=xt2}
N 2100 -60 2100 -30 {lab=xt2}
N 2380 -60 2380 -30 {lab=xt2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MOFFt2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 1 {name=MONt2 L=0.35 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2060 0 2020 0 {lab=t2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l25 sig_type=std_logic lab=t2}
N 2100 0 2130 0 {lab=vdd}
C {devices/lab_pin.sym} 2130 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 2380 0 2350 0 {lab=vdd}
C {devices/lab_pin.sym} 2350 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 2100 30 2100 70 {lab=vss}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l28 sig_type=std_logic lab=vss}
N 2380 30 2380 150 {lab=out}
T {dump} 1860 40 0 0 0.2 0.2 {}
T {scaled with weight} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -580 0 0 {name=MIPt2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -460 0 0 {name=MINt2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2560 -700 2560 -610 {lab=vdd}
N 2560 -550 2560 -490 {lab=t2b}
N 2520 -580 2520 -460 {lab=t2}
N 2520 -520 2480 -520 {lab=t2}
C {devices/lab_pin.sym} 2480 -520 0 0 {name=l29 sig_type=std_logic lab=t2}
N 2560 -430 2560 -400 {lab=vss}
C {devices/lab_pin.sym} 2560 -400 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2560 -580 2590 -580 {lab=vdd}
C {devices/lab_pin.sym} 2590 -580 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 2560 -460 2590 -460 {lab=vss}
C {devices/lab_pin.sym} 2590 -460 0 1 {name=l32 sig_type=std_logic lab=vss}
N 2560 -520 2660 -520 {lab=t2b}
N 2660 -520 2660 0 {lab=t2b}
N 2660 0 2420 0 {lab=t2b}

T {four LSB} 3100 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -580 0 0 {name=MSt3_0 L=1.0 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -480 0 0 {name=MSt3_1 L=1.0 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two in series, eight in parallel} 3190 -610 0 0 0.2 0.2 {}
N 3120 -700 3120 -610 {lab=vdd}
N 3120 -550 3120 -510 {lab=xt3_0}
N 3120 -450 3120 -60 {lab=xt3}
N 3080 -480 3050 -480 {lab=vbp}
C {devices/lab_pin.sym} 3050 -480 0 0 {name=lg3 sig_type=std_logic lab=vbp}
N 3120 -480 3150 -480 {lab=vdd}
C {devices/lab_pin.sym} 3150 -480 0 1 {name=lw3 sig_type=std_logic lab=vdd}
N 3080 -580 3050 -580 {lab=vbp}
C {devices/lab_pin.sym} 3050 -580 0 0 {name=l33 sig_type=std_logic lab=vbp}
N 3120 -580 3150 -580 {lab=vdd}
C {devices/lab_pin.sym} 3150 -580 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 3000 -60 3280 -60 {lab=xt3}
N 3000 -60 3000 -30 {lab=xt3}
N 3280 -60 3280 -30 {lab=xt3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 0 0 0 {name=MOFFt3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 1 {name=MONt3 L=0.35 W=13.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2960 0 2920 0 {lab=t3}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l35 sig_type=std_logic lab=t3}
N 3000 0 3030 0 {lab=vdd}
C {devices/lab_pin.sym} 3030 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 3280 0 3250 0 {lab=vdd}
C {devices/lab_pin.sym} 3250 0 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 3000 30 3000 70 {lab=vss}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l38 sig_type=std_logic lab=vss}
N 3280 30 3280 150 {lab=out}
T {dump} 2760 40 0 0 0.2 0.2 {}
T {scaled with weight} 3340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -580 0 0 {name=MIPt3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -460 0 0 {name=MINt3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3460 -700 3460 -610 {lab=vdd}
N 3460 -550 3460 -490 {lab=t3b}
N 3420 -580 3420 -460 {lab=t3}
N 3420 -520 3380 -520 {lab=t3}
C {devices/lab_pin.sym} 3380 -520 0 0 {name=l39 sig_type=std_logic lab=t3}
N 3460 -430 3460 -400 {lab=vss}
C {devices/lab_pin.sym} 3460 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
N 3460 -580 3490 -580 {lab=vdd}
C {devices/lab_pin.sym} 3490 -580 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 3460 -460 3490 -460 {lab=vss}
C {devices/lab_pin.sym} 3490 -460 0 1 {name=l42 sig_type=std_logic lab=vss}
N 3460 -520 3560 -520 {lab=t3b}
N 3560 -520 3560 0 {lab=t3b}
N 3560 0 3320 0 {lab=t3b}

T {quarter LSB pedestal} 4000 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -580 0 0 {name=MSped_0 L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -480 0 0 {name=MSped_1 L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -380 0 0 {name=MSped_2 L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -280 0 0 {name=MSped_3 L=0.65 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four units in series} 4090 -610 0 0 0.2 0.2 {}
T {shortened to 0.65 um,
restores the ratio
lost to body effect} 4090 -310 0 0 0.2 0.2 {}
N 4020 -700 4020 -610 {lab=vdd}
N 4020 -550 4020 -510 {lab=xped_0}
N 4020 -450 4020 -410 {lab=xped_1}
N 4020 -350 4020 -310 {lab=xped_2}
N 4020 -250 4020 -60 {lab=xped}
N 3980 -580 3950 -580 {lab=vbp}
C {devices/lab_pin.sym} 3950 -580 0 0 {name=l43 sig_type=std_logic lab=vbp}
N 3980 -480 3950 -480 {lab=vbp}
C {devices/lab_pin.sym} 3950 -480 0 0 {name=l44 sig_type=std_logic lab=vbp}
N 3980 -380 3950 -380 {lab=vbp}
C {devices/lab_pin.sym} 3950 -380 0 0 {name=l45 sig_type=std_logic lab=vbp}
N 3980 -280 3950 -280 {lab=vbp}
C {devices/lab_pin.sym} 3950 -280 0 0 {name=l46 sig_type=std_logic lab=vbp}
N 4020 -580 4050 -580 {lab=vdd}
C {devices/lab_pin.sym} 4050 -580 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 4020 -480 4050 -480 {lab=vdd}
C {devices/lab_pin.sym} 4050 -480 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 4020 -380 4050 -380 {lab=vdd}
C {devices/lab_pin.sym} 4050 -380 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 4020 -280 4050 -280 {lab=vdd}
C {devices/lab_pin.sym} 4050 -280 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 3900 -60 4180 -60 {lab=xped}
N 3900 -60 3900 -30 {lab=xped}
N 4180 -60 4180 -30 {lab=xped}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 0 0 0 {name=MONped L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 1 {name=MOFFped L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3860 0 3820 0 {lab=pedb}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l51 sig_type=std_logic lab=pedb}
N 3900 0 3930 0 {lab=vdd}
C {devices/lab_pin.sym} 3930 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 4180 0 4150 0 {lab=vdd}
C {devices/lab_pin.sym} 4150 0 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 3900 30 3900 150 {lab=out}
N 4180 30 4180 70 {lab=vss}
C {devices/lab_pin.sym} 4180 70 0 0 {name=l54 sig_type=std_logic lab=vss}
T {on while pedb is low} 3640 40 0 0 0.2 0.2 {}
T {dump} 4240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4340 -580 0 0 {name=MIPped L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4340 -460 0 0 {name=MINped L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4360 -700 4360 -610 {lab=vdd}
N 4360 -550 4360 -490 {lab=ped}
N 4320 -580 4320 -460 {lab=pedb}
N 4320 -520 4280 -520 {lab=pedb}
C {devices/lab_pin.sym} 4280 -520 0 0 {name=l55 sig_type=std_logic lab=pedb}
N 4360 -430 4360 -400 {lab=vss}
C {devices/lab_pin.sym} 4360 -400 0 1 {name=l56 sig_type=std_logic lab=vss}
N 4360 -580 4390 -580 {lab=vdd}
C {devices/lab_pin.sym} 4390 -580 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 4360 -460 4390 -460 {lab=vss}
C {devices/lab_pin.sym} 4390 -460 0 1 {name=l58 sig_type=std_logic lab=vss}
N 4360 -520 4460 -520 {lab=ped}
N 4460 -520 4460 0 {lab=ped}
N 4460 0 4220 0 {lab=ped}
