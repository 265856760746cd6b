v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamplifier: two stages with output offset storage, own bias} -200 -200 0 0 0.5 0.5 {}
T {Both stages store their output offset during az. Nothing here connects to the array's vbp or vbc.} -200 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 1040 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 560 0 0 {name=p4 lab=az}
C {devices/ipin.sym} -200 620 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -200 680 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 1980 120 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 1980 240 0 0 {name=p8 lab=outn}
N -200 -40 1980 -40 {lab=vdd}
N -200 1040 1980 1040 {lab=vss}

T {Own bias} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 60 0 0 {name=MPBIAS model=pfet_01v8_lvt W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 120 30 120 -40 {lab=vdd}
N 120 60 140 60 {lab=vdd}
N 140 60 140 30 {lab=vdd}
N 140 30 120 30 {lab=vdd}
N 80 60 60 60 {lab=bias}
N 60 60 60 110 {lab=bias}
N 60 110 120 110 {lab=bias}
C {devices/lab_pin.sym} 60 110 0 0 {name=l40 sig_type=std_logic lab=bias}
N 120 90 120 110 {lab=bias}
C {sky130_fd_pr/pfet_01v8.sym} 240 60 0 0 {name=MPOFF model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 260 30 260 -40 {lab=vdd}
N 260 60 280 60 {lab=vdd}
N 280 60 280 30 {lab=vdd}
N 280 30 260 30 {lab=vdd}
N 220 60 200 60 {lab=en}
C {devices/lab_pin.sym} 200 60 0 0 {name=l1 sig_type=std_logic lab=en}
N 260 90 260 110 {lab=bias}
N 120 110 260 110 {lab=bias}
C {sky130_fd_pr/res_high_po.sym} 120 200 0 0 {name=RBIAS model=res_high_po W=0.5 L=120 mult=1 spiceprefix=X}
N 120 110 120 170 {lab=bias}
N 100 200 80 200 {lab=vss}
C {devices/lab_pin.sym} 80 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MNBIAS model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 120 230 120 290 {lab=bias_r}
N -200 320 80 320 {lab=en}
N 120 350 120 1040 {lab=vss}
N 120 320 140 320 {lab=vss}
N 140 320 140 350 {lab=vss}
N 140 350 120 350 {lab=vss}
T {11 uA at tt from
(vdd - Vsg) / 77 kohm,
switched by en} -150 140 0 0 0.2 0.2 {}
T {off: bias to vdd} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 60 0 0 {name=MPCOPY model=pfet_01v8_lvt W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 360 30 360 -40 {lab=vdd}
N 360 60 380 60 {lab=vdd}
N 380 60 380 30 {lab=vdd}
N 380 30 360 30 {lab=vdd}
N 260 110 300 110 {lab=bias}
N 300 110 300 60 {lab=bias}
N 300 60 320 60 {lab=bias}
N 360 90 360 440 {lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 340 500 0 0 {name=MNDIODE model=nfet_01v8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 360 440 360 470 {lab=nbias}
N 320 500 300 500 {lab=nbias}
N 300 500 300 440 {lab=nbias}
N 300 440 360 440 {lab=nbias}
N 360 530 360 1040 {lab=vss}
N 360 500 380 500 {lab=vss}
N 380 500 380 530 {lab=vss}
N 380 530 360 530 {lab=vss}
T {copy of the bias
current for the
nfet mirrors} 400 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 620 0 1 {name=MNOFF model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 360 440 420 440 {lab=nbias}
N 420 440 420 590 {lab=nbias}
C {devices/lab_pin.sym} 420 440 0 1 {name=l41 sig_type=std_logic lab=nbias}
N 460 620 480 620 {lab=en_b}
C {devices/lab_pin.sym} 480 620 0 1 {name=l3 sig_type=std_logic lab=en_b}
N 420 650 420 1040 {lab=vss}
N 420 620 400 620 {lab=vss}
N 400 620 400 650 {lab=vss}
N 400 650 420 650 {lab=vss}
T {off: nbias to vss} 440 690 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MPEN model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNEN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 20 830 20 810 {lab=vdd}
C {devices/lab_pin.sym} 20 810 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 20 860 40 860 {lab=vdd}
C {devices/lab_pin.sym} 40 860 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 20 890 20 910 {lab=en_b}
N 20 910 20 930 {lab=en_b}
N 20 910 60 910 {lab=en_b}
C {devices/lab_pin.sym} 60 910 0 1 {name=l6 sig_type=std_logic lab=en_b}
N 20 990 20 1040 {lab=vss}
N 20 960 40 960 {lab=vss}
C {devices/lab_pin.sym} 40 960 0 1 {name=l7 sig_type=std_logic lab=vss}
N -20 860 -40 860 {lab=en}
N -40 860 -40 910 {lab=en}
N -40 910 -40 960 {lab=en}
N -40 960 -20 960 {lab=en}
N -40 910 -80 910 {lab=en}
C {devices/lab_pin.sym} -80 910 0 0 {name=l8 sig_type=std_logic lab=en}
T {en_b for the
power-down devices} -180 780 0 0 0.2 0.2 {}

T {Stage 1, gain about 4.5} 560 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 60 0 0 {name=MPT1 model=pfet_01v8_lvt W=6 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 780 30 780 -40 {lab=vdd}
N 780 60 800 60 {lab=vdd}
N 800 60 800 30 {lab=vdd}
N 800 30 780 30 {lab=vdd}
N 740 60 720 60 {lab=bias}
C {devices/lab_pin.sym} 720 60 0 0 {name=l9 sig_type=std_logic lab=bias}
T {3 x bias, 33 uA} 820 20 0 0 0.2 0.2 {}
N 780 90 780 120 {lab=tail1}
N 780 120 780 170 {lab=tail1}
N 780 120 800 120 {lab=tail1}
C {devices/capa.sym} 830 120 3 0 {name=CWELL1 m=1 value=20f}
N 860 120 880 120 {lab=vss}
C {devices/lab_pin.sym} 880 120 0 1 {name=l10 sig_type=std_logic lab=vss}
T {estimate: the pair's
n-well on tail1} 900 90 0 0 0.2 0.2 {}
N 660 170 690 170 {lab=tail1}
N 690 170 780 170 {lab=tail1}
N 780 170 870 170 {lab=tail1}
N 870 170 900 170 {lab=tail1}
N 660 170 660 210 {lab=tail1}
N 900 170 900 210 {lab=tail1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 240 0 0 {name=MPIN1P model=pfet_01v8_lvt W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 240 0 1 {name=MPIN1N model=pfet_01v8_lvt W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 660 240 690 240 {lab=tail1}
N 690 240 690 170 {lab=tail1}
N 900 240 870 240 {lab=tail1}
N 870 240 870 170 {lab=tail1}
N 620 240 600 240 {lab=inp}
C {devices/lab_pin.sym} 600 240 0 0 {name=l11 sig_type=std_logic lab=inp}
N 940 240 960 240 {lab=inn}
C {devices/lab_pin.sym} 960 240 0 1 {name=l12 sig_type=std_logic lab=inn}
T {lvt 32/0.5, well on its source:
weak inversion for gm at the
0.41 V input, 20 fF on each node} 600 -20 0 0 0.2 0.2 {}
N 660 270 660 290 {lab=o1n}
N 660 290 660 530 {lab=o1n}
N 520 290 660 290 {lab=o1n}
N 520 290 520 530 {lab=o1n}
N 660 290 1110 290 {lab=o1n}
N 900 270 900 420 {lab=o1p}
N 900 420 900 530 {lab=o1p}
N 900 420 1040 420 {lab=o1p}
N 1040 420 1040 530 {lab=o1p}
N 1040 420 1110 420 {lab=o1p}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=MNS1N model=nfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 520 590 520 1040 {lab=vss}
N 520 560 540 560 {lab=vss}
N 540 560 540 590 {lab=vss}
N 540 590 520 590 {lab=vss}
N 480 560 460 560 {lab=nbias}
C {devices/lab_pin.sym} 460 560 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/res_high_po.sym} 660 560 0 0 {name=RL1N model=res_high_po W=0.5 L=40 mult=1 spiceprefix=X}
N 660 590 660 1040 {lab=vss}
N 640 560 620 560 {lab=vss}
C {devices/lab_pin.sym} 620 560 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 560 0 1 {name=RL1P model=res_high_po W=0.5 L=40 mult=1 spiceprefix=X}
N 900 590 900 1040 {lab=vss}
N 920 560 940 560 {lab=vss}
C {devices/lab_pin.sym} 940 560 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 560 0 1 {name=MNS1P model=nfet_01v8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1040 590 1040 1040 {lab=vss}
N 1040 560 1020 560 {lab=vss}
N 1020 560 1020 590 {lab=vss}
N 1020 590 1040 590 {lab=vss}
N 1080 560 1100 560 {lab=nbias}
C {devices/lab_pin.sym} 1100 560 0 1 {name=l16 sig_type=std_logic lab=nbias}
T {26 kohm loads: 0.33 V
drop and a gain of
about 4.5 at tt} 680 660 0 0 0.2 0.2 {}
T {sinks take 5 uA a side,
so the drains stay 0.25 V
below the tail at ff, 125 C
with a 0.41 V input} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 220 0 0 {name=MNSHORT model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 190 460 170 {lab=inp}
C {devices/lab_pin.sym} 460 170 0 0 {name=l17 sig_type=std_logic lab=inp}
N 460 250 460 270 {lab=inn}
C {devices/lab_pin.sym} 460 270 0 0 {name=l18 sig_type=std_logic lab=inn}
N 420 220 400 220 {lab=az}
C {devices/lab_pin.sym} 400 220 0 0 {name=l19 sig_type=std_logic lab=az}
N 460 220 480 220 {lab=vss}
C {devices/lab_pin.sym} 480 220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {shorts the sense
nodes in auto-zero} 380 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 290 3 0 {name=C1N model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 420 3 0 {name=C1P model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF, about three
times stage 2's input} 980 330 0 0 0.2 0.2 {}

T {Stage 2, gain about 6} 1280 -100 0 0 0.3 0.3 {}
N 1170 290 1180 290 {lab=y1n}
N 1180 200 1180 290 {lab=y1n}
N 1180 200 1300 200 {lab=y1n}
N 1180 290 1180 670 {lab=y1n}
N 1170 420 1340 420 {lab=y1p}
N 1340 420 1640 420 {lab=y1p}
N 1640 420 1640 200 {lab=y1p}
N 1640 200 1600 200 {lab=y1p}
N 1340 420 1340 670 {lab=y1p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 1 {name=MNR1N model=nfet_01v8_lvt W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 700 0 0 {name=MNR1P model=nfet_01v8_lvt W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 700 1260 700 {lab=az}
N 1260 700 1300 700 {lab=az}
N 1260 700 1260 660 {lab=az}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l21 sig_type=std_logic lab=az}
N 1180 700 1160 700 {lab=vss}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1340 700 1360 700 {lab=vss}
C {devices/lab_pin.sym} 1360 700 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1180 730 1180 740 {lab=vref}
N 1340 730 1340 740 {lab=vref}
T {lvt 4/0.15: still on at
0.5 vdd at ss, -40 C} 1140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 80 0 0 {name=RL2P model=res_high_po W=0.5 L=36 mult=1 spiceprefix=X}
N 1340 -40 1340 50 {lab=vdd}
N 1320 80 1300 80 {lab=vss}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 80 0 1 {name=RL2N model=res_high_po W=0.5 L=36 mult=1 spiceprefix=X}
N 1560 -40 1560 50 {lab=vdd}
N 1580 80 1600 80 {lab=vss}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l25 sig_type=std_logic lab=vss}
T {24 kohm loads:
0.8 V drop, gain
about 6} 1620 20 0 0 0.2 0.2 {}
N 1340 110 1340 120 {lab=o2p}
N 1340 120 1340 170 {lab=o2p}
N 1340 120 1700 120 {lab=o2p}
N 1560 110 1560 150 {lab=o2n}
N 1560 150 1560 170 {lab=o2n}
N 1560 150 1680 150 {lab=o2n}
N 1680 150 1680 240 {lab=o2n}
N 1680 240 1700 240 {lab=o2n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 200 0 0 {name=MNIN2N model=nfet_01v8_lvt W=12 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 200 0 1 {name=MNIN2P model=nfet_01v8_lvt W=12 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1340 200 1360 200 {lab=vss}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1560 200 1540 200 {lab=vss}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {nmos lvt 12/0.5: weak
inversion at 32 uA a side,
small input capacitance} 1140 100 0 0 0.2 0.2 {}
N 1340 230 1340 260 {lab=tail2}
N 1560 230 1560 260 {lab=tail2}
N 1340 260 1450 260 {lab=tail2}
N 1450 260 1560 260 {lab=tail2}
C {sky130_fd_pr/nfet_01v8.sym} 1430 320 0 0 {name=MNT2 model=nfet_01v8 W=24 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1450 260 1450 290 {lab=tail2}
N 1410 320 1390 320 {lab=nbias}
C {devices/lab_pin.sym} 1390 320 0 0 {name=l28 sig_type=std_logic lab=nbias}
N 1450 350 1450 370 {lab=vss}
C {devices/lab_pin.sym} 1450 370 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1450 320 1470 320 {lab=vss}
N 1470 320 1470 350 {lab=vss}
N 1470 350 1450 350 {lab=vss}
T {6 x nbias, 64 uA} 1480 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1730 120 3 0 {name=C2P model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1730 240 3 0 {name=C2N model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF, eight times the
latch input, so the
latch kick stays small} 1700 -20 0 0 0.2 0.2 {}
N 1760 120 1920 120 {lab=outp}
N 1920 120 1980 120 {lab=outp}
N 1920 120 1920 270 {lab=outp}
N 1760 240 1800 240 {lab=outn}
N 1800 240 1980 240 {lab=outn}
N 1800 240 1800 270 {lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 300 0 1 {name=MNR2N model=nfet_01v8_lvt W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 300 0 0 {name=MNR2P model=nfet_01v8_lvt W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1840 300 1860 300 {lab=az}
N 1860 300 1880 300 {lab=az}
N 1860 300 1860 360 {lab=az}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l30 sig_type=std_logic lab=az}
N 1800 300 1780 300 {lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1920 300 1940 300 {lab=vss}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1800 330 1800 740 {lab=vref}
N 1920 330 1920 740 {lab=vref}
T {latch inputs reset to vref,
so the StrongARM tail swings
less and kicks back less} 1700 400 0 0 0.2 0.2 {}

T {Reference for both resets} 1200 840 0 0 0.3 0.3 {}
N 1180 740 1340 740 {lab=vref}
N 1340 740 1660 740 {lab=vref}
N 1660 740 1800 740 {lab=vref}
N 1800 740 1920 740 {lab=vref}
N 1660 740 1660 945 {lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} 1560 820 0 1 {name=MPREF model=pfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1540 790 1540 770 {lab=vdd}
C {devices/lab_pin.sym} 1540 770 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 1540 820 1520 820 {lab=vdd}
C {devices/lab_pin.sym} 1520 820 0 0 {name=l34 sig_type=std_logic lab=vdd}
N 1580 820 1600 820 {lab=en_b}
C {devices/lab_pin.sym} 1600 820 0 1 {name=l35 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/res_high_po.sym} 1540 900 0 0 {name=RTOP model=res_high_po W=0.5 L=16 mult=1 spiceprefix=X}
N 1540 850 1540 870 {lab=ref_top}
N 1520 900 1500 900 {lab=vss}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1540 930 1540 945 {lab=vref}
N 1540 945 1660 945 {lab=vref}
N 1540 945 1540 960 {lab=vref}
C {sky130_fd_pr/res_high_po.sym} 1540 990 0 0 {name=RBOT model=res_high_po W=0.5 L=22 mult=1 spiceprefix=X}
N 1540 1020 1540 1040 {lab=vss}
N 1520 990 1500 990 {lab=vss}
C {devices/lab_pin.sym} 1500 990 0 0 {name=l37 sig_type=std_logic lab=vss}
T {vref about 0.53 vdd from
a divider of about 70 uA that en
switches off. It must be stiff:
the first auto-zero after en
charges the four reset nodes
from 0 V, and a weaker divider
left vref at 0.5 V and stage 2
off for the first decision} 1690 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l38 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1920 740 0 1 {name=l39 sig_type=std_logic lab=vref}
