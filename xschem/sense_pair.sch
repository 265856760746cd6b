v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration sense resistors} -200 -400 0 0 0.5 0.5 {}
T {The selected unary cell drives cal_a and the binary segment with the reference LSB drives cal_b.
One LSB (0.977 uA) is 7.8 mV across 8 kohm.} -200 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -80 0 0 {name=p1 lab=cal_a}
C {devices/iopin.sym} -200 -200 0 0 {name=p2 lab=cal_b}
C {devices/iopin.sym} -200 200 0 0 {name=p3 lab=vss}
N -200 200 400 200 {lab=vss}

C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RSENSEA model=res_high_po W=12 L=295 mult=1 spiceprefix=X}
N -200 -80 0 -80 {lab=cal_a}
N 0 -80 0 -30 {lab=cal_a}
N 0 30 0 200 {lab=vss}
N -20 0 -40 0 {lab=vss}
N -40 0 -40 200 {lab=vss}
T {12 x 295 um: 8 kohm at tt.
Over 3,400 um2 each, so the
pair matches to 0.05% (1 sigma)} 40 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RSENSEB model=res_high_po W=12 L=295 mult=1 spiceprefix=X}
N -200 -200 300 -200 {lab=cal_b}
N 300 -200 300 -30 {lab=cal_b}
N 300 30 300 200 {lab=vss}
N 280 0 260 0 {lab=vss}
N 260 0 260 200 {lab=vss}
T {the same size as RSENSEA,
so the two match} 340 40 0 0 0.2 0.2 {}
