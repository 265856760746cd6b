v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unary sources, 15 cells of 60.25 LSB} -1400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1400 -660 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -1400 -620 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} -1400 -580 0 0 {name=p3 lab=vbc}
C {devices/iopin.sym} -1400 -540 0 0 {name=p4 lab=s0}
C {devices/iopin.sym} -1400 -500 0 0 {name=p5 lab=s1}
C {devices/iopin.sym} -1400 -460 0 0 {name=p6 lab=s2}
C {devices/iopin.sym} -1400 -420 0 0 {name=p7 lab=s3}
C {devices/iopin.sym} -1400 -380 0 0 {name=p8 lab=s4}
C {devices/iopin.sym} -1400 -340 0 0 {name=p9 lab=s5}
C {devices/iopin.sym} -1400 -300 0 0 {name=p10 lab=s6}
C {devices/iopin.sym} -1400 -260 0 0 {name=p11 lab=s7}
C {devices/iopin.sym} -1400 -220 0 0 {name=p12 lab=s8}
C {devices/iopin.sym} -1400 -180 0 0 {name=p13 lab=s9}
C {devices/iopin.sym} -1400 -140 0 0 {name=p14 lab=s10}
C {devices/iopin.sym} -1400 -100 0 0 {name=p15 lab=s11}
C {devices/iopin.sym} -1400 -60 0 0 {name=p16 lab=s12}
C {devices/iopin.sym} -1400 -20 0 0 {name=p17 lab=s13}
C {devices/iopin.sym} -1400 20 0 0 {name=p18 lab=s14}
C {devices/opin.sym} -1400 60 0 0 {name=p19 lab=d0}
C {devices/opin.sym} -1400 100 0 0 {name=p20 lab=d1}
C {devices/opin.sym} -1400 140 0 0 {name=p21 lab=d2}
C {devices/opin.sym} -1400 180 0 0 {name=p22 lab=d3}
C {devices/opin.sym} -1400 220 0 0 {name=p23 lab=d4}
C {devices/opin.sym} -1400 260 0 0 {name=p24 lab=d5}
C {devices/opin.sym} -1400 300 0 0 {name=p25 lab=d6}
C {devices/opin.sym} -1400 340 0 0 {name=p26 lab=d7}
C {devices/opin.sym} -1400 380 0 0 {name=p27 lab=d8}
C {devices/opin.sym} -1400 420 0 0 {name=p28 lab=d9}
C {devices/opin.sym} -1400 460 0 0 {name=p29 lab=d10}
C {devices/opin.sym} -1400 500 0 0 {name=p30 lab=d11}
C {devices/opin.sym} -1400 540 0 0 {name=p31 lab=d12}
C {devices/opin.sym} -1400 580 0 0 {name=p32 lab=d13}
C {devices/opin.sym} -1400 620 0 0 {name=p33 lab=d14}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -540 0 0 {name=MS0 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -510 0 1 {name=l1 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -1020 -540 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -570 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -540 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} -890 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=MQ0 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -370 0 1 {name=l5 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -430 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} -890 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -260 0 0 {name=MC0 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 -230 0 1 {name=l9 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} -1020 -260 0 0 {name=l10 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -980 -290 0 1 {name=l11 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -980 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} -890 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=MS1 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l13 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 210 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MQ1 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l17 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 210 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -260 0 0 {name=MC1 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l22 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l23 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 210 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -540 0 0 {name=MS2 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -510 0 1 {name=l25 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -540 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 1310 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MQ2 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l29 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 1310 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -260 0 0 {name=MC2 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l34 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l35 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 1310 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -80 0 0 {name=MS3 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -50 0 1 {name=l37 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -1020 -80 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 -110 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} -890 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 60 0 0 {name=MQ3 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 90 0 1 {name=l41 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -1020 60 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} -890 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 200 0 0 {name=MC3 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 230 0 1 {name=l45 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -1020 200 0 0 {name=l46 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -980 170 0 1 {name=l47 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -980 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} -890 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=MS4 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l49 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 210 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MQ4 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 1 {name=l53 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 80 60 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 30 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 60 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MC4 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l57 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 80 200 0 0 {name=l58 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 120 170 0 1 {name=l59 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 120 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 210 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MS5 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l61 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 1310 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=MQ5 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l65 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 1310 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MC5 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l69 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l71 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 1310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 380 0 0 {name=MS6 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 410 0 1 {name=l73 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} -1020 380 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 350 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 380 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} -890 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 520 0 0 {name=MQ6 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 550 0 1 {name=l77 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} -1020 520 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 490 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 520 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} -890 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 660 0 0 {name=MC6 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 690 0 1 {name=l81 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} -1020 660 0 0 {name=l82 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -980 630 0 1 {name=l83 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} -980 660 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} -890 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=MS7 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 410 0 1 {name=l85 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 80 380 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 350 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 380 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 210 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MQ7 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 550 0 1 {name=l89 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 80 520 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 490 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 520 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 210 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 660 0 0 {name=MC7 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=l93 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 80 660 0 0 {name=l94 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 120 630 0 1 {name=l95 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 120 660 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 210 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 380 0 0 {name=MS8 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l97 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 1310 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MQ8 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l101 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 1310 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 660 0 0 {name=MC8 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l105 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l106 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l107 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 1310 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 840 0 0 {name=MS9 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 870 0 1 {name=l109 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} -1020 840 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 810 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 840 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} -890 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 980 0 0 {name=MQ9 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 1010 0 1 {name=l113 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} -1020 980 0 0 {name=l114 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 950 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 980 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} -890 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 1120 0 0 {name=MC9 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 1150 0 1 {name=l117 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} -1020 1120 0 0 {name=l118 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -980 1090 0 1 {name=l119 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} -980 1120 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} -890 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=MS10 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 1 {name=l121 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 80 840 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 810 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 840 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 210 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=MQ10 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l125 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 80 980 0 0 {name=l126 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 950 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 980 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 210 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1120 0 0 {name=MC10 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1150 0 1 {name=l129 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} 80 1120 0 0 {name=l130 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l131 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 120 1120 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 210 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 0 {name=MS11 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l133 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l134 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 1310 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 980 0 0 {name=MQ11 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l137 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l138 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 980 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 1310 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1120 0 0 {name=MC11 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l141 sig_type=std_logic lab=d11}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l142 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l143 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 1310 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1300 0 0 {name=MS12 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 1330 0 1 {name=l145 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} -1020 1300 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 1270 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 1300 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} -890 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1440 0 0 {name=MQ12 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 1470 0 1 {name=l149 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} -1020 1440 0 0 {name=l150 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -980 1410 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 1440 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} -890 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 1580 0 0 {name=MC12 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 1610 0 1 {name=l153 sig_type=std_logic lab=d12}
C {devices/lab_pin.sym} -1020 1580 0 0 {name=l154 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} -980 1550 0 1 {name=l155 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} -980 1580 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} -890 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MS13 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l157 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l158 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 210 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1440 0 0 {name=MQ13 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l161 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l162 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1440 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 210 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1580 0 0 {name=MC13 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1610 0 1 {name=l165 sig_type=std_logic lab=d13}
C {devices/lab_pin.sym} 80 1580 0 0 {name=l166 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 120 1550 0 1 {name=l167 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 120 1580 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 210 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MS14 L=1.5 W=0.42 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l169 sig_type=std_logic lab=s14}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l170 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {60 LSB units, 38 um2 for 0.7% sigma} 1310 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=MQ14 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l173 sig_type=std_logic lab=s14}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l174 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {quarter LSB, four times the unit length} 1310 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1580 0 0 {name=MC14 L=2 W=1.68 nf=1 mult=60 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1610 0 1 {name=l177 sig_type=std_logic lab=d14}
C {devices/lab_pin.sym} 1180 1580 0 0 {name=l178 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l179 sig_type=std_logic lab=s14}
C {devices/lab_pin.sym} 1220 1580 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {long lvt cascode for Rout, binary density} 1310 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1820 0 0 {name=MDS L=1.5 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 1850 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 1820 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 1790 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 1820 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {edge dummies, all on vdd} -890 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 1980 0 0 {name=MDC L=2 W=1.68 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 2010 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 1980 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 1950 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 1980 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {edge dummies, all on vdd} -890 1970 0 0 0.2 0.2 {}
