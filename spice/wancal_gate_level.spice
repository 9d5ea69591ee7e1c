* wancal with the start-up controller as kit cells on VDDL, for the power-down bench
.subckt wancal INP INN VREFP VCM VREFN IBIAS CLK EN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE READY VDD VSS
xcore INP INN VREFP VCM VREFN IBIAS CLK EN CAL READYL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE READY STROBE CMPQ RSTN VDDL VDD VSS wancal_core

* start-up controller
xctrl STROBE RSTN CMPQ cal_a ready_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a VDDL VSS startup_ctrl
xbufcal CAL cal_a VDDL VSS sg13g2_buf_1
xbufready READYL ready_a VDDL VSS sg13g2_buf_1
xbuftrim5 TRIM5 trim5_a VDDL VSS sg13g2_buf_1
xbuftrim4 TRIM4 trim4_a VDDL VSS sg13g2_buf_1
xbuftrim3 TRIM3 trim3_a VDDL VSS sg13g2_buf_1
xbuftrim2 TRIM2 trim2_a VDDL VSS sg13g2_buf_1
xbuftrim1 TRIM1 trim1_a VDDL VSS sg13g2_buf_1
xbuftrim0 TRIM0 trim0_a VDDL VSS sg13g2_buf_1
cw_ctrl_clock STROBE VSS 10f
.ends wancal
