* The analog core with every logic-side input on a bench node of the same name

xdut vdd vss clk en iref outp outn
+ d_unary0 d_unary1 d_unary2 d_unary3 d_unary4 d_unary5 d_unary6 d_unary7 d_unary8 d_unary9 d_unary10 d_unary11 d_unary12 d_unary13 d_unary14
+ d_bin0 d_bin1 d_bin2 d_bin3 d_bin4 d_bin5
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7 cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14 cal_bin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ ped_on comp_en comp_az comp_fire comp_out kadwell_analog

* Next stage: 1 pF kit MIM capacitor on each output
xnext_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
xnext_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mult=1
