v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current steering switches} -160 -360 0 0 0.5 0.5 {}
T {The cascode drain (in) goes to outp, outn or the calibration node.
The on gate sits at vsw, which the switch rail sets one switch Vsg
below the top of the output plus a margin, so the on switch stays
saturated over the whole swing and in sits still whatever the code.} -160 -310 0 0 0.2 0.2 {}
C {devices/iopin.sym} -140 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -160 3 0 {name=p2 lab=in}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} 200 0 0 0 {name=p4 lab=gn}
C {devices/ipin.sym} 520 0 0 0 {name=p5 lab=gc}
C {devices/iopin.sym} 20 120 1 0 {name=p6 lab=outp}
C {devices/iopin.sym} 340 120 1 0 {name=p7 lab=outn}
C {devices/iopin.sym} 660 120 1 0 {name=p8 lab=cal}
N 20 -160 20 -60 {lab=in}
N 20 -60 20 -30 {lab=in}
N 20 -60 340 -60 {lab=in}
N 340 -60 340 -30 {lab=in}
N 340 -60 660 -60 {lab=in}
N 660 -60 660 -30 {lab=in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MOUTP model=pfet_01v8_lvt W=36 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N -120 0 -20 0 {lab=gp}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 20 120 {lab=outp}
T {36/0.35, six 6 um fingers:
lvt minimum length, vdsat
0.10 V cold, 0.22 V hot;
wider buys little vdsat
for more gate charge} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MOUTN model=pfet_01v8_lvt W=36 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 200 0 300 0 {lab=gn}
N 340 0 380 0 {lab=vdd}
C {devices/lab_pin.sym} 380 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 340 30 340 120 {lab=outn}
T {matched to MOUTP} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MCAL model=pfet_01v8_lvt W=36 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 520 0 620 0 {lab=gc}
N 660 0 700 0 {lab=vdd}
C {devices/lab_pin.sym} 700 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 660 30 660 120 {lab=cal}
T {matched, so the cell
sees the same source
voltage on the sense
node as on an output} 680 40 0 0 0.2 0.2 {}
