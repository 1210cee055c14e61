.subckt calibrator_logic CAL_CLK RST_N Q0 Q1 Q2 Q3 trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a trim6_a trim7_a trim8_a trim9_a trim10_a trim11_a trim12_a trim13_a trim14_a trim15_a trim16_a trim17_a trim18_a trim19_a cal_a cal_done_a

* INPUT BRIDGES
* A sharp threshold at half the supply, with the delay of a kit input stage.
.model calibrator_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=40p fall_delay=40p)
ain [CAL_CLK RST_N Q3 Q2 Q1 Q0] [clk_d rst_n_d q3_d q2_d q1_d q0_d] calibrator_in

* CONTROLLER
* d_cosim lists a vector's bits from the most significant one down.
.model calibrator_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_calibrator.vvp"] delay=100p
artl [q3_d q2_d q1_d q0_d rst_n_d clk_d] [cal_done_d cal_d trim19_d trim18_d trim17_d trim16_d trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] calibrator_rtl

* OUTPUT BRIDGES
.model calibrator_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p input_load=1f)
aout [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d trim7_d trim8_d trim9_d trim10_d trim11_d trim12_d trim13_d trim14_d trim15_d trim16_d trim17_d trim18_d trim19_d cal_d cal_done_d] [trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a trim6_a trim7_a trim8_a trim9_a trim10_a trim11_a trim12_a trim13_a trim14_a trim15_a trim16_a trim17_a trim18_a trim19_a cal_a cal_done_a] calibrator_out

.ends calibrator_logic

* The controller with a kit buffer on each output. A bench of one column slice may take
* calibrator_logic and buffer only the outputs that its slice reads.
.subckt calibrator CAL_CLK RST_N Q0 Q1 Q2 Q3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 CAL CAL_DONE VDD VSS
xlogic CAL_CLK RST_N Q0 Q1 Q2 Q3 trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a trim6_a trim7_a trim8_a trim9_a trim10_a trim11_a trim12_a trim13_a trim14_a trim15_a trim16_a trim17_a trim18_a trim19_a
+ cal_a cal_done_a calibrator_logic

* OUTPUT BUFFERS
xtrim0 TRIM0 trim0_a VDD VSS sg13g2_buf_1
xtrim1 TRIM1 trim1_a VDD VSS sg13g2_buf_1
xtrim2 TRIM2 trim2_a VDD VSS sg13g2_buf_1
xtrim3 TRIM3 trim3_a VDD VSS sg13g2_buf_1
xtrim4 TRIM4 trim4_a VDD VSS sg13g2_buf_1
xtrim5 TRIM5 trim5_a VDD VSS sg13g2_buf_1
xtrim6 TRIM6 trim6_a VDD VSS sg13g2_buf_1
xtrim7 TRIM7 trim7_a VDD VSS sg13g2_buf_1
xtrim8 TRIM8 trim8_a VDD VSS sg13g2_buf_1
xtrim9 TRIM9 trim9_a VDD VSS sg13g2_buf_1
xtrim10 TRIM10 trim10_a VDD VSS sg13g2_buf_1
xtrim11 TRIM11 trim11_a VDD VSS sg13g2_buf_1
xtrim12 TRIM12 trim12_a VDD VSS sg13g2_buf_1
xtrim13 TRIM13 trim13_a VDD VSS sg13g2_buf_1
xtrim14 TRIM14 trim14_a VDD VSS sg13g2_buf_1
xtrim15 TRIM15 trim15_a VDD VSS sg13g2_buf_1
xtrim16 TRIM16 trim16_a VDD VSS sg13g2_buf_1
xtrim17 TRIM17 trim17_a VDD VSS sg13g2_buf_1
xtrim18 TRIM18 trim18_a VDD VSS sg13g2_buf_1
xtrim19 TRIM19 trim19_a VDD VSS sg13g2_buf_1
xcal CAL cal_a VDD VSS sg13g2_buf_2
xcal_done CAL_DONE cal_done_a VDD VSS sg13g2_buf_1
.ends calibrator
