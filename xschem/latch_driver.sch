v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Crossing-point latched switch driver} -400 -420 0 0 0.5 0.5 {}
T {ck is a short pulse after each falling clock edge. It writes d into the static latch q/qb and cal into the
static latch c/cb, so a clock edge with unchanged inputs moves no output. gp and gn rise only once the other
has fallen, so the pair crosses low and the two steering switches are never off together. cal high turns
gp and gn off and gc on. The latches run on vss, the three output pull-downs on vsw, the switch rail.} -400 -370 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -180 0 0 {name=p9 lab=vsw}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -100 0 0 {name=p4 lab=d}
C {devices/ipin.sym} -400 740 0 0 {name=p5 lab=cal}
C {devices/opin.sym} 1300 -60 0 0 {name=p6 lab=gp}
C {devices/opin.sym} 1300 420 0 0 {name=p7 lab=gn}
C {devices/opin.sym} 1300 760 0 0 {name=p8 lab=gc}
T {data inverter, minimum size} -390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -160 0 0 {name=MIP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 -40 0 0 {name=MIN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -400 -100 -160 -100 {lab=d}
N -160 -160 -160 -100 {lab=d}
N -160 -100 -160 -40 {lab=d}
N -160 -160 -120 -160 {lab=d}
N -160 -40 -120 -40 {lab=d}
N -80 -190 -80 -220 {lab=vdd}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -80 -160 -40 -160 {lab=vdd}
C {devices/lab_pin.sym} -40 -160 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -80 -130 -80 -100 {lab=db}
N -80 -100 -80 -70 {lab=db}
N -80 -40 -40 -40 {lab=vss}
C {devices/lab_pin.sym} -40 -40 0 1 {name=l3 sig_type=std_logic lab=vss}
N -80 -10 -80 20 {lab=vss}
C {devices/lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=vss}
N -80 -100 0 -100 {lab=db}
N 0 -100 0 380 {lab=db}
N 0 380 580 380 {lab=db}
T {latch inverters: 0.84 pull-up so the
rising node is quick, 2 um pull-down
holds the low node against the ck kick} 140 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -160 0 0 {name=MLPB model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -40 0 0 {name=MLNB model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 200 -160 220 -160 {lab=q}
N 200 -40 220 -40 {lab=q}
N 200 -160 200 -40 {lab=q}
N 200 -40 200 60 {lab=q}
N 260 -190 260 -220 {lab=vdd}
C {devices/lab_pin.sym} 260 -220 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 260 -160 300 -160 {lab=vdd}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 260 -130 260 -100 {lab=qb}
N 260 -100 260 -70 {lab=qb}
N 260 -40 300 -40 {lab=vss}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
N 260 -10 260 20 {lab=vss}
C {devices/lab_pin.sym} 260 20 0 0 {name=l8 sig_type=std_logic lab=vss}
N 260 -100 340 -100 {lab=qb}
N 340 -100 460 -100 {lab=qb}
N 340 -100 340 120 {lab=qb}
N 340 120 340 150 {lab=qb}
N 340 120 760 120 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=MLPQ model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=MLNQ model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 -160 480 -160 {lab=qb}
N 460 -40 480 -40 {lab=qb}
N 460 -160 460 -100 {lab=qb}
N 460 -100 460 -40 {lab=qb}
N 520 -190 520 -220 {lab=vdd}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 520 -160 560 -160 {lab=vdd}
C {devices/lab_pin.sym} 560 -160 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 520 -130 520 -100 {lab=q}
N 520 -100 520 -70 {lab=q}
N 520 -40 560 -40 {lab=vss}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l11 sig_type=std_logic lab=vss}
N 520 -10 520 20 {lab=vss}
C {devices/lab_pin.sym} 520 20 0 0 {name=l12 sig_type=std_logic lab=vss}
N 520 -100 600 -100 {lab=q}
N 600 -100 600 60 {lab=q}
N 600 60 200 60 {lab=q}
N 600 60 640 60 {lab=q}
N 640 60 640 150 {lab=q}
N 600 -100 860 -100 {lab=q}
T {write stacks: clock device 1/0.15
next to the latch node, data 1.5/0.15,
so a data edge while ck is low
shares no charge with q or qb} 120 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 180 0 0 {name=MCKB model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MSET model=nfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 260 180 300 180 {lab=ck}
C {devices/lab_pin.sym} 260 180 0 0 {name=l13 sig_type=std_logic lab=ck}
N 340 180 380 180 {lab=vss}
C {devices/lab_pin.sym} 380 180 0 1 {name=l14 sig_type=std_logic lab=vss}
N 340 210 340 270 {lab=xb}
N 260 300 300 300 {lab=d}
C {devices/lab_pin.sym} 260 300 0 0 {name=l15 sig_type=std_logic lab=d}
N 340 300 380 300 {lab=vss}
C {devices/lab_pin.sym} 380 300 0 1 {name=l16 sig_type=std_logic lab=vss}
N 340 330 340 360 {lab=vss}
C {devices/lab_pin.sym} 340 360 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 180 0 0 {name=MCKQ model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MRST model=nfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 560 180 600 180 {lab=ck}
C {devices/lab_pin.sym} 560 180 0 0 {name=l18 sig_type=std_logic lab=ck}
N 640 180 680 180 {lab=vss}
C {devices/lab_pin.sym} 680 180 0 1 {name=l19 sig_type=std_logic lab=vss}
N 640 210 640 270 {lab=xq}
N 580 380 580 300 {lab=db}
N 580 300 600 300 {lab=db}
N 640 300 680 300 {lab=vss}
C {devices/lab_pin.sym} 680 300 0 1 {name=l20 sig_type=std_logic lab=vss}
N 640 330 640 360 {lab=vss}
C {devices/lab_pin.sym} 640 360 0 0 {name=l21 sig_type=std_logic lab=vss}
T {gp stage: the 2/0.15 pull-down pair
pulls a 36/0.35 switch gate down to
vsw in 0.3 ns; the 1.5/0.15 pull-up pair waits
for gn to fall, so gp rises late} 1000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -220 0 0 {name=MGPX model=pfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=MGPQ model=pfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -120 0 0 {name=MGPC model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MGPA model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MGPB model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 -220 880 -220 {lab=gn}
C {devices/lab_pin.sym} 840 -220 0 0 {name=l22 sig_type=std_logic lab=gn}
N 920 -250 920 -280 {lab=vdd}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 920 -220 960 -220 {lab=vdd}
C {devices/lab_pin.sym} 960 -220 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 920 -190 920 -150 {lab=gpy}
N 860 -120 880 -120 {lab=q}
N 860 -120 860 -100 {lab=q}
N 800 -100 800 100 {lab=q}
N 800 100 880 100 {lab=q}
N 920 -120 960 -120 {lab=vdd}
C {devices/lab_pin.sym} 960 -120 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 920 -90 920 -60 {lab=gp}
N 920 -60 920 -30 {lab=gp}
N 920 -60 1180 -60 {lab=gp}
N 1180 -60 1180 -90 {lab=gp}
N 1180 -60 1300 -60 {lab=gp}
N 1100 -120 1140 -120 {lab=gc}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l26 sig_type=std_logic lab=gc}
N 1180 -150 1180 -180 {lab=vdd}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 1180 -120 1220 -120 {lab=vdd}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 920 0 960 0 {lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l29 sig_type=std_logic lab=vss}
N 920 30 920 70 {lab=gpx}
N 840 0 880 0 {lab=gc}
C {devices/lab_pin.sym} 840 0 0 0 {name=l30 sig_type=std_logic lab=gc}
N 920 100 960 100 {lab=vss}
C {devices/lab_pin.sym} 960 100 0 1 {name=l31 sig_type=std_logic lab=vss}
N 920 130 920 160 {lab=vsw}
C {devices/lab_pin.sym} 920 160 0 0 {name=l32 sig_type=std_logic lab=vsw}
T {cal pull-up, slow is fine} 1100 -30 0 0 0.2 0.2 {}
T {gc device next to gp, latch device
next to vss, so the ck kick on q
enters at the inner node, which MGPA
ties to vss whenever gp is held low.
A 4 um gc device gives back the carry
glitch at ss, -40 C but slows the
full-scale step at 125 C, so 2 um} 1060 20 0 0 0.2 0.2 {}
T {gn stage, matched to the gp stage} 1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MGNX model=pfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MGNQ model=pfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 360 0 0 {name=MGNC model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 580 0 0 {name=MGNA model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MGNB model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 260 880 260 {lab=gp}
C {devices/lab_pin.sym} 840 260 0 0 {name=l33 sig_type=std_logic lab=gp}
N 920 230 920 200 {lab=vdd}
C {devices/lab_pin.sym} 920 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
N 920 260 960 260 {lab=vdd}
C {devices/lab_pin.sym} 960 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 920 290 920 330 {lab=gny}
N 760 120 760 420 {lab=qb}
N 760 420 760 580 {lab=qb}
N 760 580 880 580 {lab=qb}
N 760 420 860 420 {lab=qb}
N 860 360 880 360 {lab=qb}
N 860 360 860 420 {lab=qb}
N 920 360 960 360 {lab=vdd}
C {devices/lab_pin.sym} 960 360 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 920 390 920 420 {lab=gn}
N 920 420 920 450 {lab=gn}
N 920 420 1180 420 {lab=gn}
N 1180 420 1180 390 {lab=gn}
N 1180 420 1300 420 {lab=gn}
N 1100 360 1140 360 {lab=gc}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l37 sig_type=std_logic lab=gc}
N 1180 330 1180 300 {lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 1180 360 1220 360 {lab=vdd}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 920 480 960 480 {lab=vss}
C {devices/lab_pin.sym} 960 480 0 1 {name=l40 sig_type=std_logic lab=vss}
N 920 510 920 550 {lab=gnx}
N 840 480 880 480 {lab=gc}
C {devices/lab_pin.sym} 840 480 0 0 {name=l41 sig_type=std_logic lab=gc}
N 920 580 960 580 {lab=vss}
C {devices/lab_pin.sym} 960 580 0 1 {name=l42 sig_type=std_logic lab=vss}
N 920 610 920 640 {lab=vsw}
C {devices/lab_pin.sym} 920 640 0 0 {name=l43 sig_type=std_logic lab=vsw}
T {writes c low
when cal is low} -330 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 640 0 0 {name=MPASS model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -260 640 -220 640 {lab=ck}
C {devices/lab_pin.sym} -260 640 0 0 {name=l101 sig_type=std_logic lab=ck}
N -180 640 -140 640 {lab=vss}
C {devices/lab_pin.sym} -140 640 0 1 {name=l102 sig_type=std_logic lab=vss}
N -180 670 -180 740 {lab=cal}
N -400 740 -180 740 {lab=cal}
N -180 600 -180 610 {lab=c}
T {keeper 0.42/1, weak,
so MPASS overwrites c} -60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MKP model=pfet_01v8 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MKN model=nfet_01v8 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -40 540 -20 540 {lab=cb}
N -40 660 -20 660 {lab=cb}
N -40 540 -40 660 {lab=cb}
N -40 660 -40 780 {lab=cb}
N 20 510 20 480 {lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l103 sig_type=std_logic lab=vdd}
N 20 540 60 540 {lab=vdd}
C {devices/lab_pin.sym} 60 540 0 1 {name=l104 sig_type=std_logic lab=vdd}
N 20 570 20 600 {lab=c}
N 20 600 20 630 {lab=c}
N 20 660 60 660 {lab=vss}
C {devices/lab_pin.sym} 60 660 0 1 {name=l105 sig_type=std_logic lab=vss}
N 20 690 20 720 {lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l106 sig_type=std_logic lab=vss}
N -180 600 20 600 {lab=c}
N 20 600 160 600 {lab=c}
N 160 600 520 600 {lab=c}
T {minimum inverter; the stack
beside it overwrites cb} -200 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=MCBP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MCBN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 160 600 160 860 {lab=c}
N 160 860 180 860 {lab=c}
N 160 980 180 980 {lab=c}
N 160 860 160 980 {lab=c}
N 220 830 220 810 {lab=vdd}
C {devices/lab_pin.sym} 220 810 0 0 {name=l107 sig_type=std_logic lab=vdd}
N 220 860 260 860 {lab=vdd}
C {devices/lab_pin.sym} 260 860 0 1 {name=l108 sig_type=std_logic lab=vdd}
N 220 890 220 920 {lab=cb}
N 220 920 220 950 {lab=cb}
N 220 980 260 980 {lab=vss}
C {devices/lab_pin.sym} 260 980 0 1 {name=l109 sig_type=std_logic lab=vss}
N 220 1010 220 1040 {lab=vss}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l110 sig_type=std_logic lab=vss}
N 220 920 300 920 {lab=cb}
N 300 780 300 920 {lab=cb}
N -40 780 300 780 {lab=cb}
N 300 780 420 780 {lab=cb}
N 420 780 420 810 {lab=cb}
T {writes cb low when cal is high, clock
device next to cb as in the data latch.
No pass gate touches gc, so the write
pulse stays off the cal switch gate
and off the gp and gn stages} 500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=MPASSB model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MCALW model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 340 840 380 840 {lab=ck}
C {devices/lab_pin.sym} 340 840 0 0 {name=l111 sig_type=std_logic lab=ck}
N 420 840 460 840 {lab=vss}
C {devices/lab_pin.sym} 460 840 0 1 {name=l112 sig_type=std_logic lab=vss}
N 420 870 420 930 {lab=cbx}
N 340 960 380 960 {lab=cal}
C {devices/lab_pin.sym} 340 960 0 0 {name=l113 sig_type=std_logic lab=cal}
N 420 960 460 960 {lab=vss}
C {devices/lab_pin.sym} 460 960 0 1 {name=l114 sig_type=std_logic lab=vss}
N 420 990 420 1020 {lab=vss}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l115 sig_type=std_logic lab=vss}
T {gc stage: strong pull-down for the
cal switch gate, a static inverter of c} 700 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 540 0 0 {name=MGCP model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 660 0 0 {name=MGCN model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 520 540 540 540 {lab=c}
N 520 660 540 660 {lab=c}
N 520 540 520 600 {lab=c}
N 520 600 520 660 {lab=c}
N 580 510 580 480 {lab=vdd}
C {devices/lab_pin.sym} 580 480 0 0 {name=l116 sig_type=std_logic lab=vdd}
N 580 540 620 540 {lab=vdd}
C {devices/lab_pin.sym} 620 540 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 580 570 580 600 {lab=gc}
N 580 600 580 630 {lab=gc}
N 580 660 620 660 {lab=vss}
C {devices/lab_pin.sym} 620 660 0 1 {name=l118 sig_type=std_logic lab=vss}
N 580 690 580 720 {lab=vsw}
C {devices/lab_pin.sym} 580 720 0 0 {name=l119 sig_type=std_logic lab=vsw}
N 580 600 680 600 {lab=gc}
N 680 600 680 760 {lab=gc}
N 680 760 1300 760 {lab=gc}
C {devices/lab_pin.sym} 200 60 0 0 {name=l120 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 340 120 0 0 {name=l121 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 160 600 0 0 {name=l122 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 300 780 0 1 {name=l123 sig_type=std_logic lab=cb}
