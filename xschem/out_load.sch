v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output load, 500 ohm} -1400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1400 -660 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -1400 -620 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1 L=7.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {widest poly, 500 ohm at tt} 110 -10 0 0 0.2 0.2 {}
