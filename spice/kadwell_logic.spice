* Kadwell logic, Icarus Verilog inside an XSPICE d_cosim block

.subckt kadwell_logic vdd vss clk en start code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 comp_out d_unary0 d_unary1 d_unary2 d_unary3
+ d_unary4 d_unary5 d_unary6 d_unary7 d_unary8 d_unary9 d_unary10 d_unary11
+ d_unary12 d_unary13 d_unary14 d_bin0 d_bin1 d_bin2 d_bin3 d_bin4 d_bin5
+ cal_sel0 cal_sel1 cal_sel2 cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7
+ cal_sel8 cal_sel9 cal_sel10 cal_sel11 cal_sel12 cal_sel13 cal_sel14 cal_bin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22
+ trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33
+ trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55
+ trim56 trim57 trim58 trim59 ped_on comp_en comp_az comp_fire cal_done

* Input bridges
alogic_in [ %vd(clk vss) %vd(en vss) %vd(start vss) %vd(code0 vss)
+ %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss) %vd(code7 vss) %vd(code8 vss) %vd(code9 vss)
+ %vd(comp_out vss) ] [ l_clk l_en l_start l_code0 l_code1 l_code2 l_code3
+ l_code4 l_code5 l_code6 l_code7 l_code8 l_code9 l_comp_out ]
+ kadwell_logic_in
.model kadwell_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Logic core
alogic_core [ l_clk l_en l_start l_code0 l_code1 l_code2 l_code3 l_code4
+ l_code5 l_code6 l_code7 l_code8 l_code9 l_comp_out ] [ l_d_unary0 l_d_unary1
+ l_d_unary2 l_d_unary3 l_d_unary4 l_d_unary5 l_d_unary6 l_d_unary7 l_d_unary8
+ l_d_unary9 l_d_unary10 l_d_unary11 l_d_unary12 l_d_unary13 l_d_unary14
+ l_d_bin0 l_d_bin1 l_d_bin2 l_d_bin3 l_d_bin4 l_d_bin5 l_cal_sel0 l_cal_sel1
+ l_cal_sel2 l_cal_sel3 l_cal_sel4 l_cal_sel5 l_cal_sel6 l_cal_sel7 l_cal_sel8
+ l_cal_sel9 l_cal_sel10 l_cal_sel11 l_cal_sel12 l_cal_sel13 l_cal_sel14
+ l_cal_bin l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_trim5 l_trim6 l_trim7
+ l_trim8 l_trim9 l_trim10 l_trim11 l_trim12 l_trim13 l_trim14 l_trim15
+ l_trim16 l_trim17 l_trim18 l_trim19 l_trim20 l_trim21 l_trim22 l_trim23
+ l_trim24 l_trim25 l_trim26 l_trim27 l_trim28 l_trim29 l_trim30 l_trim31
+ l_trim32 l_trim33 l_trim34 l_trim35 l_trim36 l_trim37 l_trim38 l_trim39
+ l_trim40 l_trim41 l_trim42 l_trim43 l_trim44 l_trim45 l_trim46 l_trim47
+ l_trim48 l_trim49 l_trim50 l_trim51 l_trim52 l_trim53 l_trim54 l_trim55
+ l_trim56 l_trim57 l_trim58 l_trim59 l_ped_on l_comp_en l_comp_az l_comp_fire
+ l_cal_done ] kadwell_logic_core
.model kadwell_logic_core d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/logic/kadwell_cosim"]

* Output bridges
* Outputs are driven from ground because %vd outputs on dac_bridge made
* ngspice 45 stop with a realloc error. The deck must hold vss at 0 V.
alogic_out [ l_d_unary0 l_d_unary1 l_d_unary2 l_d_unary3 l_d_unary4 l_d_unary5
+ l_d_unary6 l_d_unary7 l_d_unary8 l_d_unary9 l_d_unary10 l_d_unary11
+ l_d_unary12 l_d_unary13 l_d_unary14 l_d_bin0 l_d_bin1 l_d_bin2 l_d_bin3
+ l_d_bin4 l_d_bin5 l_cal_sel0 l_cal_sel1 l_cal_sel2 l_cal_sel3 l_cal_sel4
+ l_cal_sel5 l_cal_sel6 l_cal_sel7 l_cal_sel8 l_cal_sel9 l_cal_sel10
+ l_cal_sel11 l_cal_sel12 l_cal_sel13 l_cal_sel14 l_cal_bin l_trim0 l_trim1
+ l_trim2 l_trim3 l_trim4 l_trim5 l_trim6 l_trim7 l_trim8 l_trim9 l_trim10
+ l_trim11 l_trim12 l_trim13 l_trim14 l_trim15 l_trim16 l_trim17 l_trim18
+ l_trim19 l_trim20 l_trim21 l_trim22 l_trim23 l_trim24 l_trim25 l_trim26
+ l_trim27 l_trim28 l_trim29 l_trim30 l_trim31 l_trim32 l_trim33 l_trim34
+ l_trim35 l_trim36 l_trim37 l_trim38 l_trim39 l_trim40 l_trim41 l_trim42
+ l_trim43 l_trim44 l_trim45 l_trim46 l_trim47 l_trim48 l_trim49 l_trim50
+ l_trim51 l_trim52 l_trim53 l_trim54 l_trim55 l_trim56 l_trim57 l_trim58
+ l_trim59 l_ped_on l_comp_en l_comp_az l_comp_fire l_cal_done ] [
+ d_unary0 d_unary1 d_unary2 d_unary3
+ d_unary4 d_unary5 d_unary6 d_unary7
+ d_unary8 d_unary9 d_unary10 d_unary11
+ d_unary12 d_unary13 d_unary14 d_bin0
+ d_bin1 d_bin2 d_bin3 d_bin4
+ d_bin5 cal_sel0 cal_sel1 cal_sel2
+ cal_sel3 cal_sel4 cal_sel5 cal_sel6
+ cal_sel7 cal_sel8 cal_sel9 cal_sel10
+ cal_sel11 cal_sel12 cal_sel13 cal_sel14
+ cal_bin trim0 trim1 trim2 trim3
+ trim4 trim5 trim6 trim7 trim8
+ trim9 trim10 trim11 trim12
+ trim13 trim14 trim15 trim16
+ trim17 trim18 trim19 trim20
+ trim21 trim22 trim23 trim24
+ trim25 trim26 trim27 trim28
+ trim29 trim30 trim31 trim32
+ trim33 trim34 trim35 trim36
+ trim37 trim38 trim39 trim40
+ trim41 trim42 trim43 trim44
+ trim45 trim46 trim47 trim48
+ trim49 trim50 trim51 trim52
+ trim53 trim54 trim55 trim56
+ trim57 trim58 trim59 ped_on
+ comp_en comp_az comp_fire cal_done ]
+ kadwell_logic_out
.model kadwell_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends kadwell_logic
