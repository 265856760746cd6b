v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Falling edge latched switch driver} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 240 -80 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} 360 -80 0 0 {name=p4 lab=ckn}
C {devices/ipin.sym} 480 -80 0 0 {name=p5 lab=d}
C {devices/ipin.sym} 600 -80 0 0 {name=p6 lab=cal}
C {devices/opin.sym} 720 -80 0 0 {name=p7 lab=gp}
C {devices/opin.sym} 840 -80 0 0 {name=p8 lab=gn}
C {devices/opin.sym} 960 -80 0 0 {name=p9 lab=gc}
C {sky130_fd_pr/nfet_01v8.sym} 60 100 0 0 {name=MNTMD model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 70 80 50 {lab=d_m}
C {devices/lab_pin.sym} 80 50 0 0 {name=l1 sig_type=std_logic lab=d_m}
N 40 100 20 100 {lab=ckp}
C {devices/lab_pin.sym} 20 100 0 0 {name=l2 sig_type=std_logic lab=ckp}
N 80 130 80 150 {lab=d}
C {devices/lab_pin.sym} 80 150 0 0 {name=l3 sig_type=std_logic lab=d}
N 80 100 100 100 {lab=vss}
C {devices/lab_pin.sym} 100 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum size, storage only} 0 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 0 {name=MPTMD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 130 460 150 {lab=d_m}
C {devices/lab_pin.sym} 460 150 0 0 {name=l5 sig_type=std_logic lab=d_m}
N 420 100 400 100 {lab=ckn}
C {devices/lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=ckn}
N 460 70 460 50 {lab=d}
C {devices/lab_pin.sym} 460 50 0 0 {name=l7 sig_type=std_logic lab=d}
N 460 100 480 100 {lab=vdd}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 380 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MPIMD model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 130 840 150 {lab=d_mb}
C {devices/lab_pin.sym} 840 150 0 0 {name=l9 sig_type=std_logic lab=d_mb}
N 800 100 780 100 {lab=d_m}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=d_m}
N 840 70 840 50 {lab=vdd}
C {devices/lab_pin.sym} 840 50 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 840 100 860 100 {lab=vdd}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives two slaves} 760 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNIMD model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 70 1220 50 {lab=d_mb}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l13 sig_type=std_logic lab=d_mb}
N 1180 100 1160 100 {lab=d_m}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l14 sig_type=std_logic lab=d_m}
N 1220 130 1220 150 {lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l15 sig_type=std_logic lab=vss}
N 1220 100 1240 100 {lab=vss}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {drives two slaves} 1140 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 440 0 0 {name=MPFMD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 470 80 490 {lab=fmd_p}
C {devices/lab_pin.sym} 80 490 0 0 {name=l17 sig_type=std_logic lab=fmd_p}
N 40 440 20 440 {lab=d_mb}
C {devices/lab_pin.sym} 20 440 0 0 {name=l18 sig_type=std_logic lab=d_mb}
N 80 410 80 390 {lab=vdd}
C {devices/lab_pin.sym} 80 390 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 80 440 100 440 {lab=vdd}
C {devices/lab_pin.sym} 100 440 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 0 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 440 0 0 {name=MQFMD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 470 460 490 {lab=d_m}
C {devices/lab_pin.sym} 460 490 0 0 {name=l21 sig_type=std_logic lab=d_m}
N 420 440 400 440 {lab=ckp}
C {devices/lab_pin.sym} 400 440 0 0 {name=l22 sig_type=std_logic lab=ckp}
N 460 410 460 390 {lab=fmd_p}
C {devices/lab_pin.sym} 460 390 0 0 {name=l23 sig_type=std_logic lab=fmd_p}
N 460 440 480 440 {lab=vdd}
C {devices/lab_pin.sym} 480 440 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 380 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 440 0 0 {name=MQFMDN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 410 840 390 {lab=d_m}
C {devices/lab_pin.sym} 840 390 0 0 {name=l25 sig_type=std_logic lab=d_m}
N 800 440 780 440 {lab=ckn}
C {devices/lab_pin.sym} 780 440 0 0 {name=l26 sig_type=std_logic lab=ckn}
N 840 470 840 490 {lab=fmd_n}
C {devices/lab_pin.sym} 840 490 0 0 {name=l27 sig_type=std_logic lab=fmd_n}
N 840 440 860 440 {lab=vss}
C {devices/lab_pin.sym} 860 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum size, storage only} 760 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MNFMD model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 410 1220 390 {lab=fmd_n}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l29 sig_type=std_logic lab=fmd_n}
N 1180 440 1160 440 {lab=d_mb}
C {devices/lab_pin.sym} 1160 440 0 0 {name=l30 sig_type=std_logic lab=d_mb}
N 1220 470 1220 490 {lab=vss}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1220 440 1240 440 {lab=vss}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 780 0 0 {name=MNTSD model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 750 80 730 {lab=d_s}
C {devices/lab_pin.sym} 80 730 0 0 {name=l33 sig_type=std_logic lab=d_s}
N 40 780 20 780 {lab=ckn}
C {devices/lab_pin.sym} 20 780 0 0 {name=l34 sig_type=std_logic lab=ckn}
N 80 810 80 830 {lab=d_mb}
C {devices/lab_pin.sym} 80 830 0 0 {name=l35 sig_type=std_logic lab=d_mb}
N 80 780 100 780 {lab=vss}
C {devices/lab_pin.sym} 100 780 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.84 to charge the output gate input
quickly} 0 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 780 0 0 {name=MPTSD model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 810 460 830 {lab=d_s}
C {devices/lab_pin.sym} 460 830 0 0 {name=l37 sig_type=std_logic lab=d_s}
N 420 780 400 780 {lab=ckp}
C {devices/lab_pin.sym} 400 780 0 0 {name=l38 sig_type=std_logic lab=ckp}
N 460 750 460 730 {lab=d_mb}
C {devices/lab_pin.sym} 460 730 0 0 {name=l39 sig_type=std_logic lab=d_mb}
N 460 780 480 780 {lab=vdd}
C {devices/lab_pin.sym} 480 780 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {0.84 to charge the output gate input
quickly} 380 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 780 0 0 {name=MPISD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 810 840 830 {lab=d_sb}
C {devices/lab_pin.sym} 840 830 0 0 {name=l41 sig_type=std_logic lab=d_sb}
N 800 780 780 780 {lab=d_s}
C {devices/lab_pin.sym} 780 780 0 0 {name=l42 sig_type=std_logic lab=d_s}
N 840 750 840 730 {lab=vdd}
C {devices/lab_pin.sym} 840 730 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 840 780 860 780 {lab=vdd}
C {devices/lab_pin.sym} 860 780 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 760 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNISD model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 750 1220 730 {lab=d_sb}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l45 sig_type=std_logic lab=d_sb}
N 1180 780 1160 780 {lab=d_s}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l46 sig_type=std_logic lab=d_s}
N 1220 810 1220 830 {lab=vss}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1220 780 1240 780 {lab=vss}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1120 0 0 {name=MPFSD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 1150 80 1170 {lab=fsd_p}
C {devices/lab_pin.sym} 80 1170 0 0 {name=l49 sig_type=std_logic lab=fsd_p}
N 40 1120 20 1120 {lab=d_sb}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l50 sig_type=std_logic lab=d_sb}
N 80 1090 80 1070 {lab=vdd}
C {devices/lab_pin.sym} 80 1070 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 80 1120 100 1120 {lab=vdd}
C {devices/lab_pin.sym} 100 1120 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 0 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1120 0 0 {name=MQFSD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 1150 460 1170 {lab=d_s}
C {devices/lab_pin.sym} 460 1170 0 0 {name=l53 sig_type=std_logic lab=d_s}
N 420 1120 400 1120 {lab=ckn}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l54 sig_type=std_logic lab=ckn}
N 460 1090 460 1070 {lab=fsd_p}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l55 sig_type=std_logic lab=fsd_p}
N 460 1120 480 1120 {lab=vdd}
C {devices/lab_pin.sym} 480 1120 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 380 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1120 0 0 {name=MQFSDN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 1090 840 1070 {lab=d_s}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l57 sig_type=std_logic lab=d_s}
N 800 1120 780 1120 {lab=ckp}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l58 sig_type=std_logic lab=ckp}
N 840 1150 840 1170 {lab=fsd_n}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l59 sig_type=std_logic lab=fsd_n}
N 840 1120 860 1120 {lab=vss}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum size, storage only} 760 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNFSD model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1090 1220 1070 {lab=fsd_n}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l61 sig_type=std_logic lab=fsd_n}
N 1180 1120 1160 1120 {lab=d_sb}
C {devices/lab_pin.sym} 1160 1120 0 0 {name=l62 sig_type=std_logic lab=d_sb}
N 1220 1150 1220 1170 {lab=vss}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l63 sig_type=std_logic lab=vss}
N 1220 1120 1240 1120 {lab=vss}
C {devices/lab_pin.sym} 1240 1120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1460 0 0 {name=MNTTD model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 1430 80 1410 {lab=d_t}
C {devices/lab_pin.sym} 80 1410 0 0 {name=l65 sig_type=std_logic lab=d_t}
N 40 1460 20 1460 {lab=ckn}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l66 sig_type=std_logic lab=ckn}
N 80 1490 80 1510 {lab=d_m}
C {devices/lab_pin.sym} 80 1510 0 0 {name=l67 sig_type=std_logic lab=d_m}
N 80 1460 100 1460 {lab=vss}
C {devices/lab_pin.sym} 100 1460 0 1 {name=l68 sig_type=std_logic lab=vss}
T {0.84 to charge the output gate input
quickly} 0 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1460 0 0 {name=MPTTD model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 1490 460 1510 {lab=d_t}
C {devices/lab_pin.sym} 460 1510 0 0 {name=l69 sig_type=std_logic lab=d_t}
N 420 1460 400 1460 {lab=ckp}
C {devices/lab_pin.sym} 400 1460 0 0 {name=l70 sig_type=std_logic lab=ckp}
N 460 1430 460 1410 {lab=d_m}
C {devices/lab_pin.sym} 460 1410 0 0 {name=l71 sig_type=std_logic lab=d_m}
N 460 1460 480 1460 {lab=vdd}
C {devices/lab_pin.sym} 480 1460 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {0.84 to charge the output gate input
quickly} 380 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1460 0 0 {name=MPITD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 1490 840 1510 {lab=d_tb}
C {devices/lab_pin.sym} 840 1510 0 0 {name=l73 sig_type=std_logic lab=d_tb}
N 800 1460 780 1460 {lab=d_t}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l74 sig_type=std_logic lab=d_t}
N 840 1430 840 1410 {lab=vdd}
C {devices/lab_pin.sym} 840 1410 0 0 {name=l75 sig_type=std_logic lab=vdd}
N 840 1460 860 1460 {lab=vdd}
C {devices/lab_pin.sym} 860 1460 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 760 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1460 0 0 {name=MNITD model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1430 1220 1410 {lab=d_tb}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l77 sig_type=std_logic lab=d_tb}
N 1180 1460 1160 1460 {lab=d_t}
C {devices/lab_pin.sym} 1160 1460 0 0 {name=l78 sig_type=std_logic lab=d_t}
N 1220 1490 1220 1510 {lab=vss}
C {devices/lab_pin.sym} 1220 1510 0 0 {name=l79 sig_type=std_logic lab=vss}
N 1220 1460 1240 1460 {lab=vss}
C {devices/lab_pin.sym} 1240 1460 0 1 {name=l80 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1800 0 0 {name=MPFTD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 1830 80 1850 {lab=ftd_p}
C {devices/lab_pin.sym} 80 1850 0 0 {name=l81 sig_type=std_logic lab=ftd_p}
N 40 1800 20 1800 {lab=d_tb}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l82 sig_type=std_logic lab=d_tb}
N 80 1770 80 1750 {lab=vdd}
C {devices/lab_pin.sym} 80 1750 0 0 {name=l83 sig_type=std_logic lab=vdd}
N 80 1800 100 1800 {lab=vdd}
C {devices/lab_pin.sym} 100 1800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 0 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1800 0 0 {name=MQFTD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 1830 460 1850 {lab=d_t}
C {devices/lab_pin.sym} 460 1850 0 0 {name=l85 sig_type=std_logic lab=d_t}
N 420 1800 400 1800 {lab=ckn}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l86 sig_type=std_logic lab=ckn}
N 460 1770 460 1750 {lab=ftd_p}
C {devices/lab_pin.sym} 460 1750 0 0 {name=l87 sig_type=std_logic lab=ftd_p}
N 460 1800 480 1800 {lab=vdd}
C {devices/lab_pin.sym} 480 1800 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 380 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1800 0 0 {name=MQFTDN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 1770 840 1750 {lab=d_t}
C {devices/lab_pin.sym} 840 1750 0 0 {name=l89 sig_type=std_logic lab=d_t}
N 800 1800 780 1800 {lab=ckp}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l90 sig_type=std_logic lab=ckp}
N 840 1830 840 1850 {lab=ftd_n}
C {devices/lab_pin.sym} 840 1850 0 0 {name=l91 sig_type=std_logic lab=ftd_n}
N 840 1800 860 1800 {lab=vss}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum size, storage only} 760 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNFTD model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1770 1220 1750 {lab=ftd_n}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l93 sig_type=std_logic lab=ftd_n}
N 1180 1800 1160 1800 {lab=d_tb}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l94 sig_type=std_logic lab=d_tb}
N 1220 1830 1220 1850 {lab=vss}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l95 sig_type=std_logic lab=vss}
N 1220 1800 1240 1800 {lab=vss}
C {devices/lab_pin.sym} 1240 1800 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2140 0 0 {name=MNTMCAL model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 2110 80 2090 {lab=cal_m}
C {devices/lab_pin.sym} 80 2090 0 0 {name=l97 sig_type=std_logic lab=cal_m}
N 40 2140 20 2140 {lab=ckp}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l98 sig_type=std_logic lab=ckp}
N 80 2170 80 2190 {lab=cal}
C {devices/lab_pin.sym} 80 2190 0 0 {name=l99 sig_type=std_logic lab=cal}
N 80 2140 100 2140 {lab=vss}
C {devices/lab_pin.sym} 100 2140 0 1 {name=l100 sig_type=std_logic lab=vss}
T {minimum size, storage only} 0 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2140 0 0 {name=MPTMCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 2170 460 2190 {lab=cal_m}
C {devices/lab_pin.sym} 460 2190 0 0 {name=l101 sig_type=std_logic lab=cal_m}
N 420 2140 400 2140 {lab=ckn}
C {devices/lab_pin.sym} 400 2140 0 0 {name=l102 sig_type=std_logic lab=ckn}
N 460 2110 460 2090 {lab=cal}
C {devices/lab_pin.sym} 460 2090 0 0 {name=l103 sig_type=std_logic lab=cal}
N 460 2140 480 2140 {lab=vdd}
C {devices/lab_pin.sym} 480 2140 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 380 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2140 0 0 {name=MPIMCAL model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 2170 840 2190 {lab=cal_mb}
C {devices/lab_pin.sym} 840 2190 0 0 {name=l105 sig_type=std_logic lab=cal_mb}
N 800 2140 780 2140 {lab=cal_m}
C {devices/lab_pin.sym} 780 2140 0 0 {name=l106 sig_type=std_logic lab=cal_m}
N 840 2110 840 2090 {lab=vdd}
C {devices/lab_pin.sym} 840 2090 0 0 {name=l107 sig_type=std_logic lab=vdd}
N 840 2140 860 2140 {lab=vdd}
C {devices/lab_pin.sym} 860 2140 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {drives two slaves} 760 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2140 0 0 {name=MNIMCAL model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 2110 1220 2090 {lab=cal_mb}
C {devices/lab_pin.sym} 1220 2090 0 0 {name=l109 sig_type=std_logic lab=cal_mb}
N 1180 2140 1160 2140 {lab=cal_m}
C {devices/lab_pin.sym} 1160 2140 0 0 {name=l110 sig_type=std_logic lab=cal_m}
N 1220 2170 1220 2190 {lab=vss}
C {devices/lab_pin.sym} 1220 2190 0 0 {name=l111 sig_type=std_logic lab=vss}
N 1220 2140 1240 2140 {lab=vss}
C {devices/lab_pin.sym} 1240 2140 0 1 {name=l112 sig_type=std_logic lab=vss}
T {drives two slaves} 1140 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2480 0 0 {name=MPFMCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 2510 80 2530 {lab=fmcal_p}
C {devices/lab_pin.sym} 80 2530 0 0 {name=l113 sig_type=std_logic lab=fmcal_p}
N 40 2480 20 2480 {lab=cal_mb}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l114 sig_type=std_logic lab=cal_mb}
N 80 2450 80 2430 {lab=vdd}
C {devices/lab_pin.sym} 80 2430 0 0 {name=l115 sig_type=std_logic lab=vdd}
N 80 2480 100 2480 {lab=vdd}
C {devices/lab_pin.sym} 100 2480 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 0 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2480 0 0 {name=MQFMCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 2510 460 2530 {lab=cal_m}
C {devices/lab_pin.sym} 460 2530 0 0 {name=l117 sig_type=std_logic lab=cal_m}
N 420 2480 400 2480 {lab=ckp}
C {devices/lab_pin.sym} 400 2480 0 0 {name=l118 sig_type=std_logic lab=ckp}
N 460 2450 460 2430 {lab=fmcal_p}
C {devices/lab_pin.sym} 460 2430 0 0 {name=l119 sig_type=std_logic lab=fmcal_p}
N 460 2480 480 2480 {lab=vdd}
C {devices/lab_pin.sym} 480 2480 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 380 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2480 0 0 {name=MQFMCALN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 2450 840 2430 {lab=cal_m}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l121 sig_type=std_logic lab=cal_m}
N 800 2480 780 2480 {lab=ckn}
C {devices/lab_pin.sym} 780 2480 0 0 {name=l122 sig_type=std_logic lab=ckn}
N 840 2510 840 2530 {lab=fmcal_n}
C {devices/lab_pin.sym} 840 2530 0 0 {name=l123 sig_type=std_logic lab=fmcal_n}
N 840 2480 860 2480 {lab=vss}
C {devices/lab_pin.sym} 860 2480 0 1 {name=l124 sig_type=std_logic lab=vss}
T {minimum size, storage only} 760 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2480 0 0 {name=MNFMCAL model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 2450 1220 2430 {lab=fmcal_n}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l125 sig_type=std_logic lab=fmcal_n}
N 1180 2480 1160 2480 {lab=cal_mb}
C {devices/lab_pin.sym} 1160 2480 0 0 {name=l126 sig_type=std_logic lab=cal_mb}
N 1220 2510 1220 2530 {lab=vss}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l127 sig_type=std_logic lab=vss}
N 1220 2480 1240 2480 {lab=vss}
C {devices/lab_pin.sym} 1240 2480 0 1 {name=l128 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2820 0 0 {name=MNTSCAL model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 2790 80 2770 {lab=cal_s}
C {devices/lab_pin.sym} 80 2770 0 0 {name=l129 sig_type=std_logic lab=cal_s}
N 40 2820 20 2820 {lab=ckn}
C {devices/lab_pin.sym} 20 2820 0 0 {name=l130 sig_type=std_logic lab=ckn}
N 80 2850 80 2870 {lab=cal_mb}
C {devices/lab_pin.sym} 80 2870 0 0 {name=l131 sig_type=std_logic lab=cal_mb}
N 80 2820 100 2820 {lab=vss}
C {devices/lab_pin.sym} 100 2820 0 1 {name=l132 sig_type=std_logic lab=vss}
T {0.84 to charge the output gate input
quickly} 0 2895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2820 0 0 {name=MPTSCAL model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 2850 460 2870 {lab=cal_s}
C {devices/lab_pin.sym} 460 2870 0 0 {name=l133 sig_type=std_logic lab=cal_s}
N 420 2820 400 2820 {lab=ckp}
C {devices/lab_pin.sym} 400 2820 0 0 {name=l134 sig_type=std_logic lab=ckp}
N 460 2790 460 2770 {lab=cal_mb}
C {devices/lab_pin.sym} 460 2770 0 0 {name=l135 sig_type=std_logic lab=cal_mb}
N 460 2820 480 2820 {lab=vdd}
C {devices/lab_pin.sym} 480 2820 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {0.84 to charge the output gate input
quickly} 380 2895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2820 0 0 {name=MPISCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 2850 840 2870 {lab=cal_sb}
C {devices/lab_pin.sym} 840 2870 0 0 {name=l137 sig_type=std_logic lab=cal_sb}
N 800 2820 780 2820 {lab=cal_s}
C {devices/lab_pin.sym} 780 2820 0 0 {name=l138 sig_type=std_logic lab=cal_s}
N 840 2790 840 2770 {lab=vdd}
C {devices/lab_pin.sym} 840 2770 0 0 {name=l139 sig_type=std_logic lab=vdd}
N 840 2820 860 2820 {lab=vdd}
C {devices/lab_pin.sym} 860 2820 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 760 2895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2820 0 0 {name=MNISCAL model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 2790 1220 2770 {lab=cal_sb}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l141 sig_type=std_logic lab=cal_sb}
N 1180 2820 1160 2820 {lab=cal_s}
C {devices/lab_pin.sym} 1160 2820 0 0 {name=l142 sig_type=std_logic lab=cal_s}
N 1220 2850 1220 2870 {lab=vss}
C {devices/lab_pin.sym} 1220 2870 0 0 {name=l143 sig_type=std_logic lab=vss}
N 1220 2820 1240 2820 {lab=vss}
C {devices/lab_pin.sym} 1240 2820 0 1 {name=l144 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 2895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 3160 0 0 {name=MPFSCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 3190 80 3210 {lab=fscal_p}
C {devices/lab_pin.sym} 80 3210 0 0 {name=l145 sig_type=std_logic lab=fscal_p}
N 40 3160 20 3160 {lab=cal_sb}
C {devices/lab_pin.sym} 20 3160 0 0 {name=l146 sig_type=std_logic lab=cal_sb}
N 80 3130 80 3110 {lab=vdd}
C {devices/lab_pin.sym} 80 3110 0 0 {name=l147 sig_type=std_logic lab=vdd}
N 80 3160 100 3160 {lab=vdd}
C {devices/lab_pin.sym} 100 3160 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 0 3235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3160 0 0 {name=MQFSCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 3190 460 3210 {lab=cal_s}
C {devices/lab_pin.sym} 460 3210 0 0 {name=l149 sig_type=std_logic lab=cal_s}
N 420 3160 400 3160 {lab=ckn}
C {devices/lab_pin.sym} 400 3160 0 0 {name=l150 sig_type=std_logic lab=ckn}
N 460 3130 460 3110 {lab=fscal_p}
C {devices/lab_pin.sym} 460 3110 0 0 {name=l151 sig_type=std_logic lab=fscal_p}
N 460 3160 480 3160 {lab=vdd}
C {devices/lab_pin.sym} 480 3160 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 380 3235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3160 0 0 {name=MQFSCALN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 3130 840 3110 {lab=cal_s}
C {devices/lab_pin.sym} 840 3110 0 0 {name=l153 sig_type=std_logic lab=cal_s}
N 800 3160 780 3160 {lab=ckp}
C {devices/lab_pin.sym} 780 3160 0 0 {name=l154 sig_type=std_logic lab=ckp}
N 840 3190 840 3210 {lab=fscal_n}
C {devices/lab_pin.sym} 840 3210 0 0 {name=l155 sig_type=std_logic lab=fscal_n}
N 840 3160 860 3160 {lab=vss}
C {devices/lab_pin.sym} 860 3160 0 1 {name=l156 sig_type=std_logic lab=vss}
T {minimum size, storage only} 760 3235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3160 0 0 {name=MNFSCAL model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 3130 1220 3110 {lab=fscal_n}
C {devices/lab_pin.sym} 1220 3110 0 0 {name=l157 sig_type=std_logic lab=fscal_n}
N 1180 3160 1160 3160 {lab=cal_sb}
C {devices/lab_pin.sym} 1160 3160 0 0 {name=l158 sig_type=std_logic lab=cal_sb}
N 1220 3190 1220 3210 {lab=vss}
C {devices/lab_pin.sym} 1220 3210 0 0 {name=l159 sig_type=std_logic lab=vss}
N 1220 3160 1240 3160 {lab=vss}
C {devices/lab_pin.sym} 1240 3160 0 1 {name=l160 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 3235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 3500 0 0 {name=MNTTCAL model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 3470 80 3450 {lab=cal_t}
C {devices/lab_pin.sym} 80 3450 0 0 {name=l161 sig_type=std_logic lab=cal_t}
N 40 3500 20 3500 {lab=ckn}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l162 sig_type=std_logic lab=ckn}
N 80 3530 80 3550 {lab=cal_m}
C {devices/lab_pin.sym} 80 3550 0 0 {name=l163 sig_type=std_logic lab=cal_m}
N 80 3500 100 3500 {lab=vss}
C {devices/lab_pin.sym} 100 3500 0 1 {name=l164 sig_type=std_logic lab=vss}
T {0.84 to charge the output gate input
quickly} 0 3575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3500 0 0 {name=MPTTCAL model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 3530 460 3550 {lab=cal_t}
C {devices/lab_pin.sym} 460 3550 0 0 {name=l165 sig_type=std_logic lab=cal_t}
N 420 3500 400 3500 {lab=ckp}
C {devices/lab_pin.sym} 400 3500 0 0 {name=l166 sig_type=std_logic lab=ckp}
N 460 3470 460 3450 {lab=cal_m}
C {devices/lab_pin.sym} 460 3450 0 0 {name=l167 sig_type=std_logic lab=cal_m}
N 460 3500 480 3500 {lab=vdd}
C {devices/lab_pin.sym} 480 3500 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {0.84 to charge the output gate input
quickly} 380 3575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 3500 0 0 {name=MPITCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 3530 840 3550 {lab=cal_tb}
C {devices/lab_pin.sym} 840 3550 0 0 {name=l169 sig_type=std_logic lab=cal_tb}
N 800 3500 780 3500 {lab=cal_t}
C {devices/lab_pin.sym} 780 3500 0 0 {name=l170 sig_type=std_logic lab=cal_t}
N 840 3470 840 3450 {lab=vdd}
C {devices/lab_pin.sym} 840 3450 0 0 {name=l171 sig_type=std_logic lab=vdd}
N 840 3500 860 3500 {lab=vdd}
C {devices/lab_pin.sym} 860 3500 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 760 3575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3500 0 0 {name=MNITCAL model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 3470 1220 3450 {lab=cal_tb}
C {devices/lab_pin.sym} 1220 3450 0 0 {name=l173 sig_type=std_logic lab=cal_tb}
N 1180 3500 1160 3500 {lab=cal_t}
C {devices/lab_pin.sym} 1160 3500 0 0 {name=l174 sig_type=std_logic lab=cal_t}
N 1220 3530 1220 3550 {lab=vss}
C {devices/lab_pin.sym} 1220 3550 0 0 {name=l175 sig_type=std_logic lab=vss}
N 1220 3500 1240 3500 {lab=vss}
C {devices/lab_pin.sym} 1240 3500 0 1 {name=l176 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 3575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 3840 0 0 {name=MPFTCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 3870 80 3890 {lab=ftcal_p}
C {devices/lab_pin.sym} 80 3890 0 0 {name=l177 sig_type=std_logic lab=ftcal_p}
N 40 3840 20 3840 {lab=cal_tb}
C {devices/lab_pin.sym} 20 3840 0 0 {name=l178 sig_type=std_logic lab=cal_tb}
N 80 3810 80 3790 {lab=vdd}
C {devices/lab_pin.sym} 80 3790 0 0 {name=l179 sig_type=std_logic lab=vdd}
N 80 3840 100 3840 {lab=vdd}
C {devices/lab_pin.sym} 100 3840 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 0 3915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3840 0 0 {name=MQFTCAL model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 3870 460 3890 {lab=cal_t}
C {devices/lab_pin.sym} 460 3890 0 0 {name=l181 sig_type=std_logic lab=cal_t}
N 420 3840 400 3840 {lab=ckn}
C {devices/lab_pin.sym} 400 3840 0 0 {name=l182 sig_type=std_logic lab=ckn}
N 460 3810 460 3790 {lab=ftcal_p}
C {devices/lab_pin.sym} 460 3790 0 0 {name=l183 sig_type=std_logic lab=ftcal_p}
N 460 3840 480 3840 {lab=vdd}
C {devices/lab_pin.sym} 480 3840 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {minimum size, storage only} 380 3915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3840 0 0 {name=MQFTCALN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 3810 840 3790 {lab=cal_t}
C {devices/lab_pin.sym} 840 3790 0 0 {name=l185 sig_type=std_logic lab=cal_t}
N 800 3840 780 3840 {lab=ckp}
C {devices/lab_pin.sym} 780 3840 0 0 {name=l186 sig_type=std_logic lab=ckp}
N 840 3870 840 3890 {lab=ftcal_n}
C {devices/lab_pin.sym} 840 3890 0 0 {name=l187 sig_type=std_logic lab=ftcal_n}
N 840 3840 860 3840 {lab=vss}
C {devices/lab_pin.sym} 860 3840 0 1 {name=l188 sig_type=std_logic lab=vss}
T {minimum size, storage only} 760 3915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3840 0 0 {name=MNFTCAL model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 3810 1220 3790 {lab=ftcal_n}
C {devices/lab_pin.sym} 1220 3790 0 0 {name=l189 sig_type=std_logic lab=ftcal_n}
N 1180 3840 1160 3840 {lab=cal_tb}
C {devices/lab_pin.sym} 1160 3840 0 0 {name=l190 sig_type=std_logic lab=cal_tb}
N 1220 3870 1220 3890 {lab=vss}
C {devices/lab_pin.sym} 1220 3890 0 0 {name=l191 sig_type=std_logic lab=vss}
N 1220 3840 1240 3840 {lab=vss}
C {devices/lab_pin.sym} 1240 3840 0 1 {name=l192 sig_type=std_logic lab=vss}
T {minimum size, storage only} 1140 3915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 4180 0 0 {name=MPAGP model=pfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 4210 80 4230 {lab=gp}
C {devices/lab_pin.sym} 80 4230 0 0 {name=l193 sig_type=std_logic lab=gp}
N 40 4180 20 4180 {lab=d_t}
C {devices/lab_pin.sym} 20 4180 0 0 {name=l194 sig_type=std_logic lab=d_t}
N 80 4150 80 4130 {lab=vdd}
C {devices/lab_pin.sym} 80 4130 0 0 {name=l195 sig_type=std_logic lab=vdd}
N 80 4180 100 4180 {lab=vdd}
C {devices/lab_pin.sym} 100 4180 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {strong pull-down, weak long pull-up, so
the gates cross low} 0 4255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 4180 0 0 {name=MPBGP model=pfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 4210 460 4230 {lab=gp}
C {devices/lab_pin.sym} 460 4230 0 0 {name=l197 sig_type=std_logic lab=gp}
N 420 4180 400 4180 {lab=cal_s}
C {devices/lab_pin.sym} 400 4180 0 0 {name=l198 sig_type=std_logic lab=cal_s}
N 460 4150 460 4130 {lab=vdd}
C {devices/lab_pin.sym} 460 4130 0 0 {name=l199 sig_type=std_logic lab=vdd}
N 460 4180 480 4180 {lab=vdd}
C {devices/lab_pin.sym} 480 4180 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {strong pull-down, weak long pull-up, so
the gates cross low} 380 4255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4180 0 0 {name=MNAGP model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 4150 840 4130 {lab=gp}
C {devices/lab_pin.sym} 840 4130 0 0 {name=l201 sig_type=std_logic lab=gp}
N 800 4180 780 4180 {lab=d_t}
C {devices/lab_pin.sym} 780 4180 0 0 {name=l202 sig_type=std_logic lab=d_t}
N 840 4210 840 4230 {lab=gp_s}
C {devices/lab_pin.sym} 840 4230 0 0 {name=l203 sig_type=std_logic lab=gp_s}
N 840 4180 860 4180 {lab=vss}
C {devices/lab_pin.sym} 860 4180 0 1 {name=l204 sig_type=std_logic lab=vss}
T {strong pull-down, weak long pull-up, so
the gates cross low} 760 4255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4180 0 0 {name=MNBGP model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 4150 1220 4130 {lab=gp_s}
C {devices/lab_pin.sym} 1220 4130 0 0 {name=l205 sig_type=std_logic lab=gp_s}
N 1180 4180 1160 4180 {lab=cal_s}
C {devices/lab_pin.sym} 1160 4180 0 0 {name=l206 sig_type=std_logic lab=cal_s}
N 1220 4210 1220 4230 {lab=vss}
C {devices/lab_pin.sym} 1220 4230 0 0 {name=l207 sig_type=std_logic lab=vss}
N 1220 4180 1240 4180 {lab=vss}
C {devices/lab_pin.sym} 1240 4180 0 1 {name=l208 sig_type=std_logic lab=vss}
T {strong pull-down, weak long pull-up, so
the gates cross low} 1140 4255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 4520 0 0 {name=MPAGN model=pfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 4550 80 4570 {lab=gn}
C {devices/lab_pin.sym} 80 4570 0 0 {name=l209 sig_type=std_logic lab=gn}
N 40 4520 20 4520 {lab=d_s}
C {devices/lab_pin.sym} 20 4520 0 0 {name=l210 sig_type=std_logic lab=d_s}
N 80 4490 80 4470 {lab=vdd}
C {devices/lab_pin.sym} 80 4470 0 0 {name=l211 sig_type=std_logic lab=vdd}
N 80 4520 100 4520 {lab=vdd}
C {devices/lab_pin.sym} 100 4520 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {strong pull-down, weak long pull-up, so
the gates cross low} 0 4595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 4520 0 0 {name=MPBGN model=pfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 4550 460 4570 {lab=gn}
C {devices/lab_pin.sym} 460 4570 0 0 {name=l213 sig_type=std_logic lab=gn}
N 420 4520 400 4520 {lab=cal_s}
C {devices/lab_pin.sym} 400 4520 0 0 {name=l214 sig_type=std_logic lab=cal_s}
N 460 4490 460 4470 {lab=vdd}
C {devices/lab_pin.sym} 460 4470 0 0 {name=l215 sig_type=std_logic lab=vdd}
N 460 4520 480 4520 {lab=vdd}
C {devices/lab_pin.sym} 480 4520 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {strong pull-down, weak long pull-up, so
the gates cross low} 380 4595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4520 0 0 {name=MNAGN model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 4490 840 4470 {lab=gn}
C {devices/lab_pin.sym} 840 4470 0 0 {name=l217 sig_type=std_logic lab=gn}
N 800 4520 780 4520 {lab=d_s}
C {devices/lab_pin.sym} 780 4520 0 0 {name=l218 sig_type=std_logic lab=d_s}
N 840 4550 840 4570 {lab=gn_s}
C {devices/lab_pin.sym} 840 4570 0 0 {name=l219 sig_type=std_logic lab=gn_s}
N 840 4520 860 4520 {lab=vss}
C {devices/lab_pin.sym} 860 4520 0 1 {name=l220 sig_type=std_logic lab=vss}
T {strong pull-down, weak long pull-up, so
the gates cross low} 760 4595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4520 0 0 {name=MNBGN model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 4490 1220 4470 {lab=gn_s}
C {devices/lab_pin.sym} 1220 4470 0 0 {name=l221 sig_type=std_logic lab=gn_s}
N 1180 4520 1160 4520 {lab=cal_s}
C {devices/lab_pin.sym} 1160 4520 0 0 {name=l222 sig_type=std_logic lab=cal_s}
N 1220 4550 1220 4570 {lab=vss}
C {devices/lab_pin.sym} 1220 4570 0 0 {name=l223 sig_type=std_logic lab=vss}
N 1220 4520 1240 4520 {lab=vss}
C {devices/lab_pin.sym} 1240 4520 0 1 {name=l224 sig_type=std_logic lab=vss}
T {strong pull-down, weak long pull-up, so
the gates cross low} 1140 4595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 4860 0 0 {name=MPGC model=pfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 4890 80 4910 {lab=gc}
C {devices/lab_pin.sym} 80 4910 0 0 {name=l225 sig_type=std_logic lab=gc}
N 40 4860 20 4860 {lab=cal_t}
C {devices/lab_pin.sym} 20 4860 0 0 {name=l226 sig_type=std_logic lab=cal_t}
N 80 4830 80 4810 {lab=vdd}
C {devices/lab_pin.sym} 80 4810 0 0 {name=l227 sig_type=std_logic lab=vdd}
N 80 4860 100 4860 {lab=vdd}
C {devices/lab_pin.sym} 100 4860 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {strong pull-down, weak long pull-up, so
the gates cross low} 0 4935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 4860 0 0 {name=MNGC model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 4830 460 4810 {lab=gc}
C {devices/lab_pin.sym} 460 4810 0 0 {name=l229 sig_type=std_logic lab=gc}
N 420 4860 400 4860 {lab=cal_t}
C {devices/lab_pin.sym} 400 4860 0 0 {name=l230 sig_type=std_logic lab=cal_t}
N 460 4890 460 4910 {lab=vss}
C {devices/lab_pin.sym} 460 4910 0 0 {name=l231 sig_type=std_logic lab=vss}
N 460 4860 480 4860 {lab=vss}
C {devices/lab_pin.sym} 480 4860 0 1 {name=l232 sig_type=std_logic lab=vss}
T {strong pull-down, weak long pull-up, so
the gates cross low} 380 4935 0 0 0.2 0.2 {}
