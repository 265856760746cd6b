v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamplifier with output offset storage} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 240 -80 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 360 -80 0 0 {name=p4 lab=en}
C {devices/ipin.sym} 480 -80 0 0 {name=p5 lab=az}
C {devices/ipin.sym} 600 -80 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} 720 -80 0 0 {name=p7 lab=inn}
C {devices/opin.sym} 840 -80 0 0 {name=p8 lab=outp}
C {devices/opin.sym} 960 -80 0 0 {name=p9 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 60 100 0 0 {name=MPEN model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 130 80 150 {lab=en_b}
C {devices/lab_pin.sym} 80 150 0 0 {name=l1 sig_type=std_logic lab=en_b}
N 40 100 20 100 {lab=en}
C {devices/lab_pin.sym} 20 100 0 0 {name=l2 sig_type=std_logic lab=en}
N 80 70 80 50 {lab=vdd}
C {devices/lab_pin.sym} 80 50 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 80 100 100 100 {lab=vdd}
C {devices/lab_pin.sym} 100 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {logic only} 0 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MNEN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 70 460 50 {lab=en_b}
C {devices/lab_pin.sym} 460 50 0 0 {name=l5 sig_type=std_logic lab=en_b}
N 420 100 400 100 {lab=en}
C {devices/lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=en}
N 460 130 460 150 {lab=vss}
C {devices/lab_pin.sym} 460 150 0 0 {name=l7 sig_type=std_logic lab=vss}
N 460 100 480 100 {lab=vss}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {logic only} 380 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MPAZ model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 130 840 150 {lab=az_b}
C {devices/lab_pin.sym} 840 150 0 0 {name=l9 sig_type=std_logic lab=az_b}
N 800 100 780 100 {lab=az}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=az}
N 840 70 840 50 {lab=vdd}
C {devices/lab_pin.sym} 840 50 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 840 100 860 100 {lab=vdd}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {logic only} 760 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNAZ model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 70 1220 50 {lab=az_b}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l13 sig_type=std_logic lab=az_b}
N 1180 100 1160 100 {lab=az}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l14 sig_type=std_logic lab=az}
N 1220 130 1220 150 {lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l15 sig_type=std_logic lab=vss}
N 1220 100 1240 100 {lab=vss}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {logic only} 1140 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 440 0 0 {name=MEN model=pfet_01v8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 470 80 490 {lab=tail}
C {devices/lab_pin.sym} 80 490 0 0 {name=l17 sig_type=std_logic lab=tail}
N 40 440 20 440 {lab=en_b}
C {devices/lab_pin.sym} 20 440 0 0 {name=l18 sig_type=std_logic lab=en_b}
N 80 410 80 390 {lab=tail_d}
C {devices/lab_pin.sym} 80 390 0 0 {name=l19 sig_type=std_logic lab=tail_d}
N 80 440 100 440 {lab=vdd}
C {devices/lab_pin.sym} 100 440 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {on the drain side so the tail keeps its
full gate drive from vbp} 0 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 440 0 0 {name=MTAIL model=pfet_01v8 W=0.42 L=1.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 470 460 490 {lab=tail_d}
C {devices/lab_pin.sym} 460 490 0 0 {name=l21 sig_type=std_logic lab=tail_d}
N 420 440 400 440 {lab=vbp}
C {devices/lab_pin.sym} 400 440 0 0 {name=l22 sig_type=std_logic lab=vbp}
N 460 410 460 390 {lab=vdd}
C {devices/lab_pin.sym} 460 390 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 460 440 480 440 {lab=vdd}
C {devices/lab_pin.sym} 480 440 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {32 array units, about 32 uA} 380 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 440 0 0 {name=MINP model=pfet_01v8_lvt W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 470 840 490 {lab=xn}
C {devices/lab_pin.sym} 840 490 0 0 {name=l25 sig_type=std_logic lab=xn}
N 800 440 780 440 {lab=inp}
C {devices/lab_pin.sym} 780 440 0 0 {name=l26 sig_type=std_logic lab=inp}
N 840 410 840 390 {lab=tail}
C {devices/lab_pin.sym} 840 390 0 0 {name=l27 sig_type=std_logic lab=tail}
N 840 440 860 440 {lab=tail}
C {devices/lab_pin.sym} 860 440 0 1 {name=l28 sig_type=std_logic lab=tail}
T {16/1 lvt, well on the tail keeps headroom
at 0.65 V input} 760 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 440 0 0 {name=MINN model=pfet_01v8_lvt W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 470 1220 490 {lab=xp}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l29 sig_type=std_logic lab=xp}
N 1180 440 1160 440 {lab=inn}
C {devices/lab_pin.sym} 1160 440 0 0 {name=l30 sig_type=std_logic lab=inn}
N 1220 410 1220 390 {lab=tail}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l31 sig_type=std_logic lab=tail}
N 1220 440 1240 440 {lab=tail}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l32 sig_type=std_logic lab=tail}
T {16/1 lvt, well on the tail keeps headroom
at 0.65 V input} 1140 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 780 0 0 {name=MLOADP model=nfet_01v8_lvt W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 750 80 730 {lab=xp}
C {devices/lab_pin.sym} 80 730 0 0 {name=l33 sig_type=std_logic lab=xp}
N 40 780 20 780 {lab=xp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l34 sig_type=std_logic lab=xp}
N 80 810 80 830 {lab=vss}
C {devices/lab_pin.sym} 80 830 0 0 {name=l35 sig_type=std_logic lab=vss}
N 80 780 100 780 {lab=vss}
C {devices/lab_pin.sym} 100 780 0 1 {name=l36 sig_type=std_logic lab=vss}
T {lvt diode keeps the output low enough for
the input pair at 0.45 V} 0 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 780 0 0 {name=MLOADN model=nfet_01v8_lvt W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 750 460 730 {lab=xn}
C {devices/lab_pin.sym} 460 730 0 0 {name=l37 sig_type=std_logic lab=xn}
N 420 780 400 780 {lab=xn}
C {devices/lab_pin.sym} 400 780 0 0 {name=l38 sig_type=std_logic lab=xn}
N 460 810 460 830 {lab=vss}
C {devices/lab_pin.sym} 460 830 0 0 {name=l39 sig_type=std_logic lab=vss}
N 460 780 480 780 {lab=vss}
C {devices/lab_pin.sym} 480 780 0 1 {name=l40 sig_type=std_logic lab=vss}
T {lvt diode keeps the output low enough for
the input pair at 0.45 V} 380 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 780 0 0 {name=MCROSSP model=nfet_01v8_lvt W=4.25 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 750 840 730 {lab=xp}
C {devices/lab_pin.sym} 840 730 0 0 {name=l41 sig_type=std_logic lab=xp}
N 800 780 780 780 {lab=xn}
C {devices/lab_pin.sym} 780 780 0 0 {name=l42 sig_type=std_logic lab=xn}
N 840 810 840 830 {lab=vss}
C {devices/lab_pin.sym} 840 830 0 0 {name=l43 sig_type=std_logic lab=vss}
N 840 780 860 780 {lab=vss}
C {devices/lab_pin.sym} 860 780 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cross pair at 0.85 of the diode raises the
gain} 760 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=MCROSSN model=nfet_01v8_lvt W=4.25 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 750 1220 730 {lab=xn}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l45 sig_type=std_logic lab=xn}
N 1180 780 1160 780 {lab=xp}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l46 sig_type=std_logic lab=xp}
N 1220 810 1220 830 {lab=vss}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1220 780 1240 780 {lab=vss}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cross pair at 0.85 of the diode raises the
gain} 1140 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1120 0 0 {name=MSHORT model=nfet_01v8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 1090 80 1070 {lab=inp}
C {devices/lab_pin.sym} 80 1070 0 0 {name=l49 sig_type=std_logic lab=inp}
N 40 1120 20 1120 {lab=az}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l50 sig_type=std_logic lab=az}
N 80 1150 80 1170 {lab=inn}
C {devices/lab_pin.sym} 80 1170 0 0 {name=l51 sig_type=std_logic lab=inn}
N 80 1120 100 1120 {lab=vss}
C {devices/lab_pin.sym} 100 1120 0 1 {name=l52 sig_type=std_logic lab=vss}
T {shorts the inputs during auto-zero} 0 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1120 0 0 {name=COUTP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 440 1090 440 1070 {lab=outp}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l53 sig_type=std_logic lab=outp}
N 440 1150 440 1170 {lab=xp}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l54 sig_type=std_logic lab=xp}
T {about 55 fF, ten times the latch input} 380 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1120 0 0 {name=COUTN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 820 1090 820 1070 {lab=outn}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l55 sig_type=std_logic lab=outn}
N 820 1150 820 1170 {lab=xn}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l56 sig_type=std_logic lab=xn}
T {about 55 fF, ten times the latch input} 760 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=MREF model=pfet_01v8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1150 1220 1170 {lab=ref_top}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l57 sig_type=std_logic lab=ref_top}
N 1180 1120 1160 1120 {lab=en_b}
C {devices/lab_pin.sym} 1160 1120 0 0 {name=l58 sig_type=std_logic lab=en_b}
N 1220 1090 1220 1070 {lab=vdd}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 1220 1120 1240 1120 {lab=vdd}
C {devices/lab_pin.sym} 1240 1120 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {switches the reset divider off with en} 1140 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 1460 0 0 {name=RREFTOP model=res_high_po W=0.5 L=18 mult=1 spiceprefix=X}
N 60 1430 60 1410 {lab=ref_top}
C {devices/lab_pin.sym} 60 1410 0 0 {name=l61 sig_type=std_logic lab=ref_top}
N 60 1490 60 1510 {lab=ref}
C {devices/lab_pin.sym} 60 1510 0 0 {name=l62 sig_type=std_logic lab=ref}
N 40 1460 20 1460 {lab=vss}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l63 sig_type=std_logic lab=vss}
T {12 kohm upper divider leg} 0 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 1460 0 0 {name=RREFBOT model=res_high_po W=0.5 L=36 mult=1 spiceprefix=X}
N 440 1430 440 1410 {lab=ref}
C {devices/lab_pin.sym} 440 1410 0 0 {name=l64 sig_type=std_logic lab=ref}
N 440 1490 440 1510 {lab=vss}
C {devices/lab_pin.sym} 440 1510 0 0 {name=l65 sig_type=std_logic lab=vss}
N 420 1460 400 1460 {lab=vss}
C {devices/lab_pin.sym} 400 1460 0 0 {name=l66 sig_type=std_logic lab=vss}
T {24 kohm, resets the latch inputs near 0.6
vdd where its offset is low} 380 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1460 0 0 {name=MRESETP model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 1490 840 1510 {lab=outp}
C {devices/lab_pin.sym} 840 1510 0 0 {name=l67 sig_type=std_logic lab=outp}
N 800 1460 780 1460 {lab=az_b}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l68 sig_type=std_logic lab=az_b}
N 840 1430 840 1410 {lab=ref}
C {devices/lab_pin.sym} 840 1410 0 0 {name=l69 sig_type=std_logic lab=ref}
N 840 1460 860 1460 {lab=ref}
C {devices/lab_pin.sym} 860 1460 0 1 {name=l70 sig_type=std_logic lab=ref}
T {lvt with its well on ref, so it still
conducts well at 1 V; small for low charge
injection} 760 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1460 0 0 {name=MRESETN model=pfet_01v8_lvt W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 1490 1220 1510 {lab=outn}
C {devices/lab_pin.sym} 1220 1510 0 0 {name=l71 sig_type=std_logic lab=outn}
N 1180 1460 1160 1460 {lab=az_b}
C {devices/lab_pin.sym} 1160 1460 0 0 {name=l72 sig_type=std_logic lab=az_b}
N 1220 1430 1220 1410 {lab=ref}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l73 sig_type=std_logic lab=ref}
N 1220 1460 1240 1460 {lab=ref}
C {devices/lab_pin.sym} 1240 1460 0 1 {name=l74 sig_type=std_logic lab=ref}
T {lvt with its well on ref, so it still
conducts well at 1 V; small for low charge
injection} 1140 1535 0 0 0.2 0.2 {}
