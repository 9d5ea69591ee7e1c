* cells for the netlist tests, with stand-in devices
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 mid A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XN1 X mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 X mid VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Q_N CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XN1 Q RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
