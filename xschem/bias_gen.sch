v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-swing cascode bias for the source arrays} -1400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1400 -660 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 -620 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1400 -580 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -1400 -540 0 0 {name=p4 lab=iref}
C {devices/opin.sym} -1400 -500 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -1400 -460 0 0 {name=p6 lab=vbc}
C {sky130_fd_pr/nfet_01v8.sym} -1000 250 0 0 {name=MND L=4 W=0.84 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 220 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -1020 250 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -980 280 0 1 {name=l3 sig_type=std_logic lab=fD}
C {devices/lab_pin.sym} -980 250 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 20 uA} -890 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 450 0 0 {name=MFD L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 420 0 1 {name=l5 sig_type=std_logic lab=fD}
C {devices/lab_pin.sym} -1020 450 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -980 480 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 450 0 1 {name=l8 sig_type=std_logic lab=vss}
T {footer, width scaled to branch current} -890 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 250 0 0 {name=MNR L=4 W=0.84 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 220 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -120 250 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -80 280 0 1 {name=l11 sig_type=std_logic lab=fR}
C {devices/lab_pin.sym} -80 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {25/32 of reference, 16 LSB} 10 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 450 0 0 {name=MFR L=0.15 W=3.12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 420 0 1 {name=l13 sig_type=std_logic lab=fR}
C {devices/lab_pin.sym} -120 450 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 480 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 450 0 1 {name=l16 sig_type=std_logic lab=vss}
T {footer, width scaled to branch current} 10 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNC L=4 W=0.84 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l17 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 780 250 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 280 0 1 {name=l19 sig_type=std_logic lab=fC}
C {devices/lab_pin.sym} 820 250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {20 uA, slews vbc at start-up} 910 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MFC L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 1 {name=l21 sig_type=std_logic lab=fC}
C {devices/lab_pin.sym} 780 450 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 480 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 450 0 1 {name=l24 sig_type=std_logic lab=vss}
T {footer, width scaled to branch current} 910 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -350 0 0 {name=MPR L=1.5 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l25 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} -120 -350 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -80 -380 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {replica of 16 source units} 10 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -150 0 0 {name=MCR L=2 W=1.68 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l30 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l31 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {replica cascode, copies the array source Vds} 10 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -350 0 0 {name=MPC L=2.8 W=1.68 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l33 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l34 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {14x cascode density, its extra Vgs sets the source Vds} 910 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -350 0 0 {name=MPUP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -320 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1680 -350 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -380 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {holds sources off while en is low} 1810 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=MPUC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l41 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {holds cascodes off while en is low} 1810 -160 0 0 0.2 0.2 {}
