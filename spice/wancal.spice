.subckt wancal INP INN VREFP VCM VREFN IBIAS CLK EN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE READY VDD VSS
xcore INP INN VREFP VCM VREFN IBIAS CLK EN CAL READYL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE READY STROBE CMPQ RSTN VDDL VDD VSS wancal_core

* start-up controller, reset by RSTN, with its buffers on VDDL
actrlin [RSTN STROBE CMPQ] [rst_n_d strobe_d cmpq_d] wancal_ctrl_in
actrl [rst_n_d strobe_d cmpq_d] [cal_d ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] wancal_ctrl
actrlout [cal_d ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [cal_a ready_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] wancal_ctrl_out
xbufcal CAL cal_a VDDL VSS sg13g2_buf_1
xbufready READYL ready_a VDDL VSS sg13g2_buf_1
xbuftrim5 TRIM5 trim5_a VDDL VSS sg13g2_buf_1
xbuftrim4 TRIM4 trim4_a VDDL VSS sg13g2_buf_1
xbuftrim3 TRIM3 trim3_a VDDL VSS sg13g2_buf_1
xbuftrim2 TRIM2 trim2_a VDDL VSS sg13g2_buf_1
xbuftrim1 TRIM1 trim1_a VDDL VSS sg13g2_buf_1
xbuftrim0 TRIM0 trim0_a VDDL VSS sg13g2_buf_1

* bridge edges as a kit buffer expects. The input bridge has one threshold near mid-supply:
* with two, an input between them reads unknown, and 0 to x to 1 is two rising edges
* to the controller, which then counted each STROBE twice
.model wancal_ctrl_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model wancal_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model wancal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_ctrl.vvp"]
.ends wancal
