v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration sense resistors} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=cal_a}
C {devices/iopin.sym} 120 -80 0 0 {name=p2 lab=cal_b}
C {devices/iopin.sym} 240 -80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 100 0 0 {name=RSENSEA model=res_high_po W=12 L=295 mult=1 spiceprefix=X}
N 60 70 60 50 {lab=cal_a}
C {devices/lab_pin.sym} 60 50 0 0 {name=l1 sig_type=std_logic lab=cal_a}
N 60 130 60 150 {lab=vss}
C {devices/lab_pin.sym} 60 150 0 0 {name=l2 sig_type=std_logic lab=vss}
N 40 100 20 100 {lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {12 x 295 um, 8 kohm, area over 3400 um2
for 0.05 percent pair match} 0 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 100 0 0 {name=RSENSEB model=res_high_po W=12 L=295 mult=1 spiceprefix=X}
N 440 70 440 50 {lab=cal_b}
C {devices/lab_pin.sym} 440 50 0 0 {name=l4 sig_type=std_logic lab=cal_b}
N 440 130 440 150 {lab=vss}
C {devices/lab_pin.sym} 440 150 0 0 {name=l5 sig_type=std_logic lab=vss}
N 420 100 400 100 {lab=vss}
C {devices/lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {12 x 295 um, 8 kohm, area over 3400 um2
for 0.05 percent pair match} 380 175 0 0 0.2 0.2 {}
