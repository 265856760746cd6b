v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Crossing-point latched switch driver} -400 -420 0 0 0.5 0.5 {}
T {ck is a short pulse after each falling clock edge. It writes d into the static latch q/qb and cal into the
static latch c/gc, so a clock edge with unchanged inputs moves no output. gp and gn rise only once the other
has fallen, so the pair crosses low and the two steering switches are never off together. cal high turns
gp and gn off and gc on. The gate low level is vss.} -400 -370 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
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
N 340 -100 340 100 {lab=qb}
N 340 100 340 150 {lab=qb}
N 340 100 760 100 {lab=qb}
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
pulls a 12/0.7 switch gate down in
0.2 ns; the 1.5/0.15 pull-up pair waits
for gn to fall, so gp rises late} 1000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -220 0 0 {name=MGPX model=pfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=MGPQ model=pfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -120 0 0 {name=MGPC model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MGPA model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MGPB model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 -220 880 -220 {lab=gn}
C {devices/lab_pin.sym} 840 -220 0 0 {name=l22 sig_type=std_logic lab=gn}
N 920 -250 920 -280 {lab=vdd}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 920 -220 960 -220 {lab=vdd}
C {devices/lab_pin.sym} 960 -220 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 920 -190 920 -150 {lab=gpy}
N 860 -120 880 -120 {lab=q}
N 860 0 880 0 {lab=q}
N 860 -120 860 -100 {lab=q}
N 860 -100 860 0 {lab=q}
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
N 840 100 880 100 {lab=gc}
C {devices/lab_pin.sym} 840 100 0 0 {name=l30 sig_type=std_logic lab=gc}
N 920 100 960 100 {lab=vss}
C {devices/lab_pin.sym} 960 100 0 1 {name=l31 sig_type=std_logic lab=vss}
N 920 130 920 160 {lab=vss}
C {devices/lab_pin.sym} 920 160 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cal pull-up, slow is fine} 1100 -30 0 0 0.2 0.2 {}
T {gn stage, matched to the gp stage} 1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MGNX model=pfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MGNQ model=pfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 360 0 0 {name=MGNC model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MGNA model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 580 0 0 {name=MGNB model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 260 880 260 {lab=gp}
C {devices/lab_pin.sym} 840 260 0 0 {name=l33 sig_type=std_logic lab=gp}
N 920 230 920 200 {lab=vdd}
C {devices/lab_pin.sym} 920 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
N 920 260 960 260 {lab=vdd}
C {devices/lab_pin.sym} 960 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 920 290 920 330 {lab=gny}
N 760 100 760 420 {lab=qb}
N 760 420 860 420 {lab=qb}
N 860 360 880 360 {lab=qb}
N 860 480 880 480 {lab=qb}
N 860 360 860 420 {lab=qb}
N 860 420 860 480 {lab=qb}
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
N 840 580 880 580 {lab=gc}
C {devices/lab_pin.sym} 840 580 0 0 {name=l41 sig_type=std_logic lab=gc}
N 920 580 960 580 {lab=vss}
C {devices/lab_pin.sym} 960 580 0 1 {name=l42 sig_type=std_logic lab=vss}
N 920 610 920 640 {lab=vss}
C {devices/lab_pin.sym} 920 640 0 0 {name=l43 sig_type=std_logic lab=vss}
T {cal latch: keeper 0.42/1, weak,
so the pass gate overwrites it} -400 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 540 0 0 {name=MKP model=pfet_01v8 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 660 0 0 {name=MKN model=nfet_01v8 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -180 600 -140 600 {lab=gc}
C {devices/lab_pin.sym} -180 600 0 0 {name=l44 sig_type=std_logic lab=gc}
N -140 540 -120 540 {lab=gc}
N -140 660 -120 660 {lab=gc}
N -140 540 -140 600 {lab=gc}
N -140 600 -140 660 {lab=gc}
N -80 510 -80 480 {lab=vdd}
C {devices/lab_pin.sym} -80 480 0 0 {name=l45 sig_type=std_logic lab=vdd}
N -80 540 -40 540 {lab=vdd}
C {devices/lab_pin.sym} -40 540 0 1 {name=l46 sig_type=std_logic lab=vdd}
N -80 570 -80 600 {lab=c}
N -80 600 -80 630 {lab=c}
N -80 660 -40 660 {lab=vss}
C {devices/lab_pin.sym} -40 660 0 1 {name=l47 sig_type=std_logic lab=vss}
N -80 690 -80 720 {lab=vss}
C {devices/lab_pin.sym} -80 720 0 0 {name=l48 sig_type=std_logic lab=vss}
N -80 600 120 600 {lab=c}
N 120 600 260 600 {lab=c}
T {writes c low when
cal is low} 140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MPASS model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 120 600 120 610 {lab=c}
N 40 640 80 640 {lab=ck}
C {devices/lab_pin.sym} 40 640 0 0 {name=l49 sig_type=std_logic lab=ck}
N 120 640 160 640 {lab=vss}
C {devices/lab_pin.sym} 160 640 0 1 {name=l50 sig_type=std_logic lab=vss}
N 120 670 120 740 {lab=cal}
N -400 740 -40 740 {lab=cal}
N -40 740 120 740 {lab=cal}
N -40 740 -40 820 {lab=cal}
T {cal inverter: 1.5 pull-down,
it sinks the gc write current} -260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MICP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MICN model=nfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -40 820 -20 820 {lab=cal}
N -40 940 -20 940 {lab=cal}
N -40 820 -40 940 {lab=cal}
N 20 790 20 760 {lab=vdd}
C {devices/lab_pin.sym} 20 760 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 20 820 60 820 {lab=vdd}
C {devices/lab_pin.sym} 60 820 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 20 850 20 880 {lab=calb}
N 20 880 20 910 {lab=calb}
N 20 940 60 940 {lab=vss}
C {devices/lab_pin.sym} 60 940 0 1 {name=l57 sig_type=std_logic lab=vss}
N 20 970 20 1000 {lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l58 sig_type=std_logic lab=vss}
N 20 880 560 880 {lab=calb}
T {writes gc low when cal is high: an
NMOS pass only passes a low well, so
each side of the cal latch is written
low by its own pass gate} 620 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 820 0 0 {name=MPASSB model=nfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 560 760 560 790 {lab=gc}
N 560 850 560 880 {lab=calb}
N 480 820 520 820 {lab=ck}
C {devices/lab_pin.sym} 480 820 0 0 {name=l59 sig_type=std_logic lab=ck}
N 560 820 600 820 {lab=vss}
C {devices/lab_pin.sym} 600 820 0 1 {name=l60 sig_type=std_logic lab=vss}
T {gc stage: strong pull-down for the
cal switch gate; the 0.84 pull-up is
half the gc write stack} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 540 0 0 {name=MGCP model=pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MGCN model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 260 540 280 540 {lab=c}
N 260 660 280 660 {lab=c}
N 260 540 260 600 {lab=c}
N 260 600 260 660 {lab=c}
N 320 510 320 480 {lab=vdd}
C {devices/lab_pin.sym} 320 480 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 320 540 360 540 {lab=vdd}
C {devices/lab_pin.sym} 360 540 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 320 570 320 600 {lab=gc}
N 320 600 320 630 {lab=gc}
N 320 660 360 660 {lab=vss}
C {devices/lab_pin.sym} 360 660 0 1 {name=l53 sig_type=std_logic lab=vss}
N 320 690 320 720 {lab=vss}
C {devices/lab_pin.sym} 320 720 0 0 {name=l54 sig_type=std_logic lab=vss}
N 320 600 480 600 {lab=gc}
N 480 600 480 760 {lab=gc}
N 480 760 560 760 {lab=gc}
N 560 760 1300 760 {lab=gc}
