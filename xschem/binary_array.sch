v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary sources and reference LSB} -1400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1400 -660 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -1400 -620 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} -1400 -580 0 0 {name=p3 lab=vbc}
C {devices/opin.sym} -1400 -540 0 0 {name=p4 lab=b0}
C {devices/opin.sym} -1400 -500 0 0 {name=p5 lab=b1}
C {devices/opin.sym} -1400 -460 0 0 {name=p6 lab=b2}
C {devices/opin.sym} -1400 -420 0 0 {name=p7 lab=b3}
C {devices/opin.sym} -1400 -380 0 0 {name=p8 lab=b4}
C {devices/opin.sym} -1400 -340 0 0 {name=p9 lab=b5}
C {devices/opin.sym} -1400 -300 0 0 {name=p10 lab=ref}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -480 0 0 {name=MS0 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -450 0 1 {name=l1 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} -1020 -480 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -510 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -480 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 LSB unit, ratio by unit count} -890 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -320 0 0 {name=MC0 L=2 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 -290 0 1 {name=l5 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -1020 -320 0 0 {name=l6 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -980 -350 0 1 {name=l7 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} -980 -320 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {cascode density as in the unary cells} -890 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -480 0 0 {name=MS1 L=1.5 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l9 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -120 -480 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -80 -510 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2 LSB units, ratio by unit count} 10 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -320 0 0 {name=MC1 L=2 W=1.68 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l13 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -120 -320 0 0 {name=l14 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l15 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {cascode density as in the unary cells} 10 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=MS2 L=1.5 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l17 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {4 LSB units, ratio by unit count} 910 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -320 0 0 {name=MC2 L=2 W=1.68 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l21 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l22 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l23 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cascode density as in the unary cells} 910 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -480 0 0 {name=MS3 L=1.5 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -450 0 1 {name=l25 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1680 -480 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 -510 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -480 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {8 LSB units, ratio by unit count} 1810 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -320 0 0 {name=MC3 L=2 W=1.68 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l29 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1680 -320 0 0 {name=l30 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l31 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cascode density as in the unary cells} 1810 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -60 0 0 {name=MS4 L=1.5 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -30 0 1 {name=l33 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} -1020 -60 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -90 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {16 LSB units, ratio by unit count} -890 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 100 0 0 {name=MC4 L=2 W=1.68 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 130 0 1 {name=l37 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} -1020 100 0 0 {name=l38 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -980 70 0 1 {name=l39 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} -980 100 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode density as in the unary cells} -890 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -60 0 0 {name=MS5 L=1.5 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l41 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {32 LSB units, ratio by unit count} 10 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 100 0 0 {name=MC5 L=2 W=1.68 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 130 0 1 {name=l45 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} -120 100 0 0 {name=l46 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -80 70 0 1 {name=l47 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} -80 100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {cascode density as in the unary cells} 10 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MS6 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l49 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1 LSB unit, ratio by unit count} 910 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MC6 L=2 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l53 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 780 100 0 0 {name=l54 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 820 70 0 1 {name=l55 sig_type=std_logic lab=x6}
C {devices/lab_pin.sym} 820 100 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {cascode density as in the unary cells} 910 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -60 0 0 {name=MDS L=1.5 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {edge dummies, all on vdd} 1810 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 0 {name=MDC L=2 W=1.68 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {edge dummies, all on vdd} 1810 90 0 0 0.2 0.2 {}
