v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current steering switches} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -80 0 0 {name=p2 lab=in}
C {devices/ipin.sym} 240 -80 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} 360 -80 0 0 {name=p4 lab=gn}
C {devices/ipin.sym} 480 -80 0 0 {name=p5 lab=gc}
C {devices/iopin.sym} 600 -80 0 0 {name=p6 lab=outp}
C {devices/iopin.sym} 720 -80 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} 840 -80 0 0 {name=p8 lab=cal}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 100 0 0 {name=MOUTP model=pfet_01v8_lvt W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 80 130 80 150 {lab=outp}
C {devices/lab_pin.sym} 80 150 0 0 {name=l1 sig_type=std_logic lab=outp}
N 40 100 20 100 {lab=gp}
C {devices/lab_pin.sym} 20 100 0 0 {name=l2 sig_type=std_logic lab=gp}
N 80 70 80 50 {lab=in}
C {devices/lab_pin.sym} 80 50 0 0 {name=l3 sig_type=std_logic lab=in}
N 80 100 100 100 {lab=vdd}
C {devices/lab_pin.sym} 100 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {6/0.35 in two fingers so one shared drain
stripe keeps output cap low} 0 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 100 0 0 {name=MOUTN model=pfet_01v8_lvt W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 460 130 460 150 {lab=outn}
C {devices/lab_pin.sym} 460 150 0 0 {name=l5 sig_type=std_logic lab=outn}
N 420 100 400 100 {lab=gn}
C {devices/lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=gn}
N 460 70 460 50 {lab=in}
C {devices/lab_pin.sym} 460 50 0 0 {name=l7 sig_type=std_logic lab=in}
N 460 100 480 100 {lab=vdd}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {6/0.35 in two fingers so one shared drain
stripe keeps output cap low} 380 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 100 0 0 {name=MCAL model=pfet_01v8_lvt W=6 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
N 840 130 840 150 {lab=cal}
C {devices/lab_pin.sym} 840 150 0 0 {name=l9 sig_type=std_logic lab=cal}
N 800 100 780 100 {lab=gc}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=gc}
N 840 70 840 50 {lab=in}
C {devices/lab_pin.sym} 840 50 0 0 {name=l11 sig_type=std_logic lab=in}
N 840 100 860 100 {lab=vdd}
C {devices/lab_pin.sym} 860 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {6/0.35 in two fingers so one shared drain
stripe keeps output cap low} 760 175 0 0 0.2 0.2 {}
