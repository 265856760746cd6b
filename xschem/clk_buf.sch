v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch pulse generator} -200 -440 0 0 0.5 0.5 {}
T {ck is high for three slow inverter delays after each falling clk edge and writes the 22 latch drivers.
pb is low only while clk is low and e3, which is clk three delays late, is still high.} -200 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 1560 80 0 0 {name=p4 lab=ck}
N -200 -120 1560 -120 {lab=vdd}
N -200 400 1560 400 {lab=vss}

T {1.68/0.84: a light load
on the clock pin that
drives the delay chain
and the NAND} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 model=pfet_01v8 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 model=nfet_01v8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -200 80 -40 80 {lab=clk}
N -40 0 -40 80 {lab=clk}
N -40 80 -40 160 {lab=clk}
N -40 0 -20 0 {lab=clk}
N -40 160 -20 160 {lab=clk}
N 20 -120 20 -30 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -30 {lab=vdd}
N 40 -30 20 -30 {lab=vdd}
N 20 30 20 80 {lab=c1}
N 20 80 20 130 {lab=c1}
N 20 160 40 160 {lab=vss}
N 40 160 40 190 {lab=vss}
N 40 190 20 190 {lab=vss}
N 20 190 20 400 {lab=vss}
N 20 80 260 80 {lab=c1}
C {devices/lab_wire.sym} 140 80 0 0 {name=l1 sig_type=std_logic lab=c1}

T {three slow inverters, 0.42/0.5 each:
each one sets about a third of the
ck pulse width} 220 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPD1 model=pfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MND1 model=nfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 260 0 260 80 {lab=c1}
N 260 80 260 160 {lab=c1}
N 260 0 280 0 {lab=c1}
N 260 160 280 160 {lab=c1}
N 320 -120 320 -30 {lab=vdd}
N 320 0 340 0 {lab=vdd}
N 340 0 340 -30 {lab=vdd}
N 340 -30 320 -30 {lab=vdd}
N 320 30 320 80 {lab=e1}
N 320 80 320 130 {lab=e1}
N 320 160 340 160 {lab=vss}
N 340 160 340 190 {lab=vss}
N 340 190 320 190 {lab=vss}
N 320 190 320 400 {lab=vss}
N 320 80 500 80 {lab=e1}

C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MPD2 model=pfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 160 0 0 {name=MND2 model=nfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 500 0 500 80 {lab=e1}
N 500 80 500 160 {lab=e1}
N 500 0 520 0 {lab=e1}
N 500 160 520 160 {lab=e1}
N 560 -120 560 -30 {lab=vdd}
N 560 0 580 0 {lab=vdd}
N 580 0 580 -30 {lab=vdd}
N 580 -30 560 -30 {lab=vdd}
N 560 30 560 80 {lab=e2}
N 560 80 560 130 {lab=e2}
N 560 160 580 160 {lab=vss}
N 580 160 580 190 {lab=vss}
N 580 190 560 190 {lab=vss}
N 560 190 560 400 {lab=vss}
N 560 80 740 80 {lab=e2}

C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPD3 model=pfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=MND3 model=nfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 740 0 740 80 {lab=e2}
N 740 80 740 160 {lab=e2}
N 740 0 760 0 {lab=e2}
N 740 160 760 160 {lab=e2}
N 800 -120 800 -30 {lab=vdd}
N 800 0 820 0 {lab=vdd}
N 820 0 820 -30 {lab=vdd}
N 820 -30 800 -30 {lab=vdd}
N 800 30 800 80 {lab=e3}
N 800 80 800 130 {lab=e3}
N 800 160 820 160 {lab=vss}
N 820 160 820 190 {lab=vss}
N 820 190 800 190 {lab=vss}
N 800 190 800 400 {lab=vss}
N 800 80 880 80 {lab=e3}
N 880 -60 880 80 {lab=e3}
N 880 80 880 280 {lab=e3}
N 880 280 1020 280 {lab=e3}
N 880 -60 1160 -60 {lab=e3}
N 1160 -60 1160 0 {lab=e3}
N 1160 0 1180 0 {lab=e3}

T {NAND, 2/0.15 throughout, so pb
drives the output inverter's
12 um of gate quickly} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPNA model=pfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPNB model=pfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MNNA model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 280 0 0 {name=MNNB model=nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 960 80 1000 80 {lab=c1}
C {devices/lab_pin.sym} 960 80 0 0 {name=l2 sig_type=std_logic lab=c1}
N 1000 0 1000 80 {lab=c1}
N 1000 80 1000 160 {lab=c1}
N 1000 0 1020 0 {lab=c1}
N 1000 160 1020 160 {lab=c1}
N 1060 -120 1060 -30 {lab=vdd}
N 1060 0 1080 0 {lab=vdd}
N 1080 0 1080 -30 {lab=vdd}
N 1080 -30 1060 -30 {lab=vdd}
N 1220 -120 1220 -30 {lab=vdd}
N 1220 0 1240 0 {lab=vdd}
N 1240 0 1240 -30 {lab=vdd}
N 1240 -30 1220 -30 {lab=vdd}
N 1060 30 1060 80 {lab=pb}
N 1060 80 1060 130 {lab=pb}
N 1060 80 1220 80 {lab=pb}
N 1220 30 1220 80 {lab=pb}
N 1220 80 1360 80 {lab=pb}
N 1060 190 1060 250 {lab=px}
N 1060 160 1080 160 {lab=vss}
N 1080 160 1080 280 {lab=vss}
N 1060 280 1080 280 {lab=vss}
N 1080 280 1080 310 {lab=vss}
N 1080 310 1060 310 {lab=vss}
N 1060 310 1060 400 {lab=vss}

T {8/4: drives the write gates
of the 22 drivers (72 um)
and the 60 fF ck wire
estimate} 1320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPO model=pfet_01v8 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNO model=nfet_01v8 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 1360 0 1360 80 {lab=pb}
N 1360 80 1360 160 {lab=pb}
N 1360 0 1380 0 {lab=pb}
N 1360 160 1380 160 {lab=pb}
N 1420 -120 1420 -30 {lab=vdd}
N 1420 0 1440 0 {lab=vdd}
N 1440 0 1440 -30 {lab=vdd}
N 1440 -30 1420 -30 {lab=vdd}
N 1420 30 1420 80 {lab=ck}
N 1420 80 1420 130 {lab=ck}
N 1420 80 1560 80 {lab=ck}
N 1420 160 1440 160 {lab=vss}
N 1440 160 1440 190 {lab=vss}
N 1440 190 1420 190 {lab=vss}
N 1420 190 1420 400 {lab=vss}
