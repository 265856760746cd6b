v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim current DAC for one unary cell} -1400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1400 -660 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 -620 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1400 -580 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -1400 -540 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -1400 -500 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -1400 -460 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -1400 -420 0 0 {name=p7 lab=t3}
C {devices/ipin.sym} -1400 -380 0 0 {name=p8 lab=pedb}
C {devices/iopin.sym} -1400 -340 0 0 {name=p9 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -620 0 0 {name=MIPt0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -590 0 1 {name=l1 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -1020 -620 0 0 {name=l2 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -980 -650 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -620 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter} -890 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -480 0 0 {name=MINt0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -510 0 1 {name=l5 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -1020 -480 0 0 {name=l6 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -980 -450 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 -480 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} -890 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -250 0 0 {name=MSt0_0 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -220 0 1 {name=l9 sig_type=std_logic lab=xt0_0}
C {devices/lab_pin.sym} -1020 -250 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -280 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -250 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {half LSB, two units in series} -890 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -130 0 0 {name=MSt0_1 L=1.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -100 0 1 {name=l13 sig_type=std_logic lab=xt0}
C {devices/lab_pin.sym} -1020 -130 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -160 0 1 {name=l15 sig_type=std_logic lab=xt0_0}
C {devices/lab_pin.sym} -980 -130 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {shortened to 1.3 um, restores the ratio lost to body effect} -890 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 350 0 0 {name=MONt0 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 380 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -1020 350 0 0 {name=l18 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -980 320 0 1 {name=l19 sig_type=std_logic lab=xt0}
C {devices/lab_pin.sym} -980 350 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {scaled with weight, drop of a few mV} -890 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 550 0 0 {name=MOFFt0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 580 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1020 550 0 0 {name=l22 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -980 520 0 1 {name=l23 sig_type=std_logic lab=xt0}
C {devices/lab_pin.sym} -980 550 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {dump, keeps the source on} -890 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -620 0 0 {name=MIPt1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -590 0 1 {name=l25 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -120 -620 0 0 {name=l26 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -80 -650 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -620 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum inverter} 10 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -480 0 0 {name=MINt1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -510 0 1 {name=l29 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -120 -480 0 0 {name=l30 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum inverter} 10 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -250 0 0 {name=MSt1 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l33 sig_type=std_logic lab=xt1}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -80 -280 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {one LSB unit} 10 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 350 0 0 {name=MONt1 L=0.35 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 380 0 1 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -120 350 0 0 {name=l38 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -80 320 0 1 {name=l39 sig_type=std_logic lab=xt1}
C {devices/lab_pin.sym} -80 350 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {scaled with weight, drop of a few mV} 10 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 550 0 0 {name=MOFFt1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 580 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 550 0 0 {name=l42 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -80 520 0 1 {name=l43 sig_type=std_logic lab=xt1}
C {devices/lab_pin.sym} -80 550 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {dump, keeps the source on} 10 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -620 0 0 {name=MIPt2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l45 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l46 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {minimum inverter} 910 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=MINt2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l49 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l50 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum inverter} 910 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MSt2 L=1.5 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l53 sig_type=std_logic lab=xt2}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {two LSB units} 910 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 350 0 0 {name=MONt2 L=0.35 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 380 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 350 0 0 {name=l58 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 820 320 0 1 {name=l59 sig_type=std_logic lab=xt2}
C {devices/lab_pin.sym} 820 350 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {scaled with weight, drop of a few mV} 910 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 550 0 0 {name=MOFFt2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 580 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 550 0 0 {name=l62 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 520 0 1 {name=l63 sig_type=std_logic lab=xt2}
C {devices/lab_pin.sym} 820 550 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {dump, keeps the source on} 910 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -620 0 0 {name=MIPt3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -590 0 1 {name=l65 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 1680 -620 0 0 {name=l66 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -620 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {minimum inverter} 1810 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -480 0 0 {name=MINt3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -510 0 1 {name=l69 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 1680 -480 0 0 {name=l70 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1720 -450 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -480 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum inverter} 1810 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -250 0 0 {name=MSt3 L=1.5 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l73 sig_type=std_logic lab=xt3}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {four LSB units} 1810 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 350 0 0 {name=MONt3 L=0.35 W=13.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l78 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l79 sig_type=std_logic lab=xt3}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {scaled with weight, drop of a few mV} 1810 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 550 0 0 {name=MOFFt3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 580 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 550 0 0 {name=l82 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l83 sig_type=std_logic lab=xt3}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {dump, keeps the source on} 1810 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -620 0 0 {name=MIPped L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -590 0 1 {name=l85 sig_type=std_logic lab=ped}
C {devices/lab_pin.sym} 2580 -620 0 0 {name=l86 sig_type=std_logic lab=pedb}
C {devices/lab_pin.sym} 2620 -650 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -620 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {minimum inverter} 2710 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -480 0 0 {name=MINped L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -510 0 1 {name=l89 sig_type=std_logic lab=ped}
C {devices/lab_pin.sym} 2580 -480 0 0 {name=l90 sig_type=std_logic lab=pedb}
C {devices/lab_pin.sym} 2620 -450 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -480 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum inverter} 2710 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -250 0 0 {name=MSped_0 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -220 0 1 {name=l93 sig_type=std_logic lab=xped_0}
C {devices/lab_pin.sym} 2580 -250 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2620 -280 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -250 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {quarter LSB, four units in series} 2710 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -130 0 0 {name=MSped_1 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l97 sig_type=std_logic lab=xped_1}
C {devices/lab_pin.sym} 2580 -130 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2620 -160 0 1 {name=l99 sig_type=std_logic lab=xped_0}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {series unit} 2710 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -10 0 0 {name=MSped_2 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 20 0 1 {name=l101 sig_type=std_logic lab=xped_2}
C {devices/lab_pin.sym} 2580 -10 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2620 -40 0 1 {name=l103 sig_type=std_logic lab=xped_1}
C {devices/lab_pin.sym} 2620 -10 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {series unit} 2710 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 110 0 0 {name=MSped_3 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 140 0 1 {name=l105 sig_type=std_logic lab=xped}
C {devices/lab_pin.sym} 2580 110 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2620 80 0 1 {name=l107 sig_type=std_logic lab=xped_2}
C {devices/lab_pin.sym} 2620 110 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {shortened to 1.0 um, restores the ratio lost to body effect} 2710 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 350 0 0 {name=MONped L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 380 0 1 {name=l109 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2580 350 0 0 {name=l110 sig_type=std_logic lab=pedb}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l111 sig_type=std_logic lab=xped}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {scaled with weight, drop of a few mV} 2710 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 550 0 0 {name=MOFFped L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 580 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 550 0 0 {name=l114 sig_type=std_logic lab=ped}
C {devices/lab_pin.sym} 2620 520 0 1 {name=l115 sig_type=std_logic lab=xped}
C {devices/lab_pin.sym} 2620 550 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {dump, keeps the source on} 2710 540 0 0 0.2 0.2 {}
