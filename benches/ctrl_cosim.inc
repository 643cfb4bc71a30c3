* ctrl_cosim ports: vdd vss, inputs ref_clk rst_n early preset_band preset_coarse preset_fine preset_dly preset_trim preset_lag, outputs band coarse fine dly trim inj_en arm dcc_clk dcc_chop tracking, every bus MSB first (band2 band1 band0)

* compiled controller (make rtl)
* The sign-off tool fills in $ROOT, and ngspice lowercases the whole path.
.model ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/nemil_ctrl.vvp"]

.subckt ctrl_cosim vdd vss ref_clk rst_n early preset_band2 preset_band1 preset_band0
+ preset_coarse5 preset_coarse4 preset_coarse3 preset_coarse2 preset_coarse1
+ preset_coarse0 preset_fine6 preset_fine5 preset_fine4 preset_fine3 preset_fine2
+ preset_fine1 preset_fine0 preset_dly7 preset_dly6 preset_dly5 preset_dly4 preset_dly3
+ preset_dly2 preset_dly1 preset_dly0 preset_trim4 preset_trim3 preset_trim2
+ preset_trim1 preset_trim0 preset_lag3 preset_lag2 preset_lag1 preset_lag0 band2 band1
+ band0 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 dly7 dly6 dly5 dly4 dly3 dly2 dly1 dly0 trim4 trim3 trim2 trim1 trim0
+ inj_en arm dcc_clk dcc_chop tracking
+ params: supply=1.2

* inputs
.model ctrl_adc adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p
ain [%vd(ref_clk vss) %vd(rst_n vss) %vd(early vss) %vd(preset_band2 vss)
+ %vd(preset_band1 vss) %vd(preset_band0 vss) %vd(preset_coarse5 vss)
+ %vd(preset_coarse4 vss) %vd(preset_coarse3 vss) %vd(preset_coarse2 vss)
+ %vd(preset_coarse1 vss) %vd(preset_coarse0 vss) %vd(preset_fine6 vss)
+ %vd(preset_fine5 vss) %vd(preset_fine4 vss) %vd(preset_fine3 vss)
+ %vd(preset_fine2 vss) %vd(preset_fine1 vss) %vd(preset_fine0 vss) %vd(preset_dly7 vss)
+ %vd(preset_dly6 vss) %vd(preset_dly5 vss) %vd(preset_dly4 vss) %vd(preset_dly3 vss)
+ %vd(preset_dly2 vss) %vd(preset_dly1 vss) %vd(preset_dly0 vss) %vd(preset_trim4 vss)
+ %vd(preset_trim3 vss) %vd(preset_trim2 vss) %vd(preset_trim1 vss)
+ %vd(preset_trim0 vss) %vd(preset_lag3 vss) %vd(preset_lag2 vss) %vd(preset_lag1 vss)
+ %vd(preset_lag0 vss)]
+ [ref_clk_d rst_n_d early_d preset_band2_d preset_band1_d preset_band0_d
+ preset_coarse5_d preset_coarse4_d preset_coarse3_d preset_coarse2_d preset_coarse1_d
+ preset_coarse0_d preset_fine6_d preset_fine5_d preset_fine4_d preset_fine3_d
+ preset_fine2_d preset_fine1_d preset_fine0_d preset_dly7_d preset_dly6_d preset_dly5_d
+ preset_dly4_d preset_dly3_d preset_dly2_d preset_dly1_d preset_dly0_d preset_trim4_d
+ preset_trim3_d preset_trim2_d preset_trim1_d preset_trim0_d preset_lag3_d preset_lag2_d
+ preset_lag1_d preset_lag0_d]
+ ctrl_adc

* logic
alogic [ref_clk_d rst_n_d early_d preset_band2_d preset_band1_d preset_band0_d
+ preset_coarse5_d preset_coarse4_d preset_coarse3_d preset_coarse2_d preset_coarse1_d
+ preset_coarse0_d preset_fine6_d preset_fine5_d preset_fine4_d preset_fine3_d
+ preset_fine2_d preset_fine1_d preset_fine0_d preset_dly7_d preset_dly6_d preset_dly5_d
+ preset_dly4_d preset_dly3_d preset_dly2_d preset_dly1_d preset_dly0_d preset_trim4_d
+ preset_trim3_d preset_trim2_d preset_trim1_d preset_trim0_d preset_lag3_d preset_lag2_d
+ preset_lag1_d preset_lag0_d]
+ [band2_q band1_q band0_q coarse5_q coarse4_q coarse3_q coarse2_q coarse1_q coarse0_q
+ fine6_q fine5_q fine4_q fine3_q fine2_q fine1_q fine0_q dly7_q dly6_q dly5_q dly4_q
+ dly3_q dly2_q dly1_q dly0_q trim4_q trim3_q trim2_q trim1_q trim0_q inj_en_q arm_q
+ dcc_clk_q dcc_chop_q tracking_q]
+ ctrl_logic

* output drivers
* Each bit is inverted before its bridge, so the kit inverter drives the true value.
.model ctrl_not d_inverter rise_delay=10p fall_delay=10p
.model ctrl_dac dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=10p t_fall=10p
anot_band2 band2_q band2_qn ctrl_not
anot_band1 band1_q band1_qn ctrl_not
anot_band0 band0_q band0_qn ctrl_not
anot_coarse5 coarse5_q coarse5_qn ctrl_not
anot_coarse4 coarse4_q coarse4_qn ctrl_not
anot_coarse3 coarse3_q coarse3_qn ctrl_not
anot_coarse2 coarse2_q coarse2_qn ctrl_not
anot_coarse1 coarse1_q coarse1_qn ctrl_not
anot_coarse0 coarse0_q coarse0_qn ctrl_not
anot_fine6 fine6_q fine6_qn ctrl_not
anot_fine5 fine5_q fine5_qn ctrl_not
anot_fine4 fine4_q fine4_qn ctrl_not
anot_fine3 fine3_q fine3_qn ctrl_not
anot_fine2 fine2_q fine2_qn ctrl_not
anot_fine1 fine1_q fine1_qn ctrl_not
anot_fine0 fine0_q fine0_qn ctrl_not
anot_dly7 dly7_q dly7_qn ctrl_not
anot_dly6 dly6_q dly6_qn ctrl_not
anot_dly5 dly5_q dly5_qn ctrl_not
anot_dly4 dly4_q dly4_qn ctrl_not
anot_dly3 dly3_q dly3_qn ctrl_not
anot_dly2 dly2_q dly2_qn ctrl_not
anot_dly1 dly1_q dly1_qn ctrl_not
anot_dly0 dly0_q dly0_qn ctrl_not
anot_trim4 trim4_q trim4_qn ctrl_not
anot_trim3 trim3_q trim3_qn ctrl_not
anot_trim2 trim2_q trim2_qn ctrl_not
anot_trim1 trim1_q trim1_qn ctrl_not
anot_trim0 trim0_q trim0_qn ctrl_not
anot_inj_en inj_en_q inj_en_qn ctrl_not
anot_arm arm_q arm_qn ctrl_not
anot_dcc_clk dcc_clk_q dcc_clk_qn ctrl_not
anot_dcc_chop dcc_chop_q dcc_chop_qn ctrl_not
anot_tracking tracking_q tracking_qn ctrl_not
aout [band2_qn band1_qn band0_qn coarse5_qn coarse4_qn coarse3_qn coarse2_qn coarse1_qn
+ coarse0_qn fine6_qn fine5_qn fine4_qn fine3_qn fine2_qn fine1_qn fine0_qn dly7_qn
+ dly6_qn dly5_qn dly4_qn dly3_qn dly2_qn dly1_qn dly0_qn trim4_qn trim3_qn trim2_qn
+ trim1_qn trim0_qn inj_en_qn arm_qn dcc_clk_qn dcc_chop_qn tracking_qn]
+ [band2_a band1_a band0_a coarse5_a coarse4_a coarse3_a coarse2_a coarse1_a coarse0_a
+ fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a dly7_a dly6_a dly5_a dly4_a
+ dly3_a dly2_a dly1_a dly0_a trim4_a trim3_a trim2_a trim1_a trim0_a inj_en_a arm_a
+ dcc_clk_a dcc_chop_a tracking_a]
+ ctrl_dac
xband2 band2 band2_a vdd vss sg13g2_inv_1
xband1 band1 band1_a vdd vss sg13g2_inv_1
xband0 band0 band0_a vdd vss sg13g2_inv_1
xcoarse5 coarse5 coarse5_a vdd vss sg13g2_inv_1
xcoarse4 coarse4 coarse4_a vdd vss sg13g2_inv_1
xcoarse3 coarse3 coarse3_a vdd vss sg13g2_inv_1
xcoarse2 coarse2 coarse2_a vdd vss sg13g2_inv_1
xcoarse1 coarse1 coarse1_a vdd vss sg13g2_inv_1
xcoarse0 coarse0 coarse0_a vdd vss sg13g2_inv_1
xfine6 fine6 fine6_a vdd vss sg13g2_inv_1
xfine5 fine5 fine5_a vdd vss sg13g2_inv_1
xfine4 fine4 fine4_a vdd vss sg13g2_inv_1
xfine3 fine3 fine3_a vdd vss sg13g2_inv_1
xfine2 fine2 fine2_a vdd vss sg13g2_inv_1
xfine1 fine1 fine1_a vdd vss sg13g2_inv_1
xfine0 fine0 fine0_a vdd vss sg13g2_inv_1
xdly7 dly7 dly7_a vdd vss sg13g2_inv_1
xdly6 dly6 dly6_a vdd vss sg13g2_inv_1
xdly5 dly5 dly5_a vdd vss sg13g2_inv_1
xdly4 dly4 dly4_a vdd vss sg13g2_inv_1
xdly3 dly3 dly3_a vdd vss sg13g2_inv_1
xdly2 dly2 dly2_a vdd vss sg13g2_inv_1
xdly1 dly1 dly1_a vdd vss sg13g2_inv_1
xdly0 dly0 dly0_a vdd vss sg13g2_inv_1
xtrim4 trim4 trim4_a vdd vss sg13g2_inv_1
xtrim3 trim3 trim3_a vdd vss sg13g2_inv_1
xtrim2 trim2 trim2_a vdd vss sg13g2_inv_1
xtrim1 trim1 trim1_a vdd vss sg13g2_inv_1
xtrim0 trim0 trim0_a vdd vss sg13g2_inv_1
xinj_en inj_en inj_en_a vdd vss sg13g2_inv_1
xarm arm arm_a vdd vss sg13g2_inv_1
xdcc_clk dcc_clk dcc_clk_a vdd vss sg13g2_inv_1
xdcc_chop dcc_chop dcc_chop_a vdd vss sg13g2_inv_1
xtracking tracking tracking_a vdd vss sg13g2_inv_1
.ends ctrl_cosim
