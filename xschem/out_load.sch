v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output load, 500 ohm} -200 -300 0 0 0.5 0.5 {}
T {One on outp and one on outn. Full scale puts 1 mA and 0.5 V across it.} -200 -240 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -80 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p2 lab=vss}
N -200 160 100 160 {lab=vss}

C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1 model=res_high_po_5p73 L=7.54 mult=1 spiceprefix=X}
N -200 -80 0 -80 {lab=out}
N 0 -80 0 -30 {lab=out}
N 0 30 0 160 {lab=vss}
N -20 0 -40 0 {lab=vss}
N -40 0 -40 160 {lab=vss}
T {5.73 um, the widest
res_high_po, 7.54 um
long: 500 ohm at tt} 40 40 0 0 0.2 0.2 {}
