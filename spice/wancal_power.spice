* wancal_power, hand-written
.subckt wancal_power EN PD VDDL RSTN RUN VDD VSS

* switch gate drive
* the pull-up turns the switch off within a nanosecond of PD. The weak pull-down lets
* the gate fall slowly, and the switch's own gate-drain capacitance then limits the slope
* of VDDL, so the wake inrush stays near a milliamp
xenable enable PD VDD VSS sg13g2_inv_1
xgate_up gate enable VDD VDD sg13_lv_pmos w=1u l=0.13u
xgate_down gate enable VSS VSS sg13_lv_nmos w=0.15u l=1.3u
cw_gate gate VSS 5f

* logic supply switch
* 60 um at l=0.2u gives 55 ohm at tt and 62 ohm at ss_cold, and leaks 46 nA at ff and 85 c
* with the whole supply across it, where l=0.13u would leak 4.5 times as much
xswitch VDDL gate VDD VDD sg13_lv_pmos w=60u l=0.2u ng=12
cw_vddl VDDL VSS 30f

* logic supply decoupling, 2 x 1 pf of mim
xdecl1 VDDL VSS cap_cmim w=25.8u l=25.8u
xdecl2 VDDL VSS cap_cmim w=25.8u l=25.8u

* reset delay
* 100 kohm of rhigh into 0.4 pf, and a schmitt trigger so that the slow ramp and the
* supply noise cannot release the reset twice. PD empties the capacitor within a nanosecond
xcharge_drive charge enable VDD VSS sg13g2_buf_1
xdelay_r charge settle VSS rhigh w=0.5u l=20u
xdelay_c settle VSS cap_cmim w=12.9u l=12.9u
xdelay_clear settle PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
cw_settle settle VSS 3f

* schmitt trigger, trips near 0.7 vdd rising and 0.35 vdd falling
xschmitt_p1 upper settle VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xschmitt_p2 settled_n settle upper VDD sg13_lv_pmos w=0.5u l=0.13u
xschmitt_n1 lower settle VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xschmitt_n2 settled_n settle lower VSS sg13_lv_nmos w=0.3u l=0.13u
xschmitt_pf upper settled_n VSS VDD sg13_lv_pmos w=0.3u l=0.13u
xschmitt_nf lower settled_n VDD VSS sg13_lv_nmos w=0.6u l=0.13u

* logic reset
* EN low clears RSTN through the nand at once, whatever the delay node does
xrstn_n rstn_n settled_n enable VDD VSS sg13g2_nand2b_1
xrstn RSTN rstn_n VDD VSS sg13g2_inv_2
cw_rstn RSTN VSS 20f

* run
* two delay cells after RSTN, so the logic has left reset before the forced gates let go
xrun_delay1 run_delay1 RSTN VDD VSS sg13g2_dlygate4sd3_1
xrun_delay2 run_delay2 run_delay1 VDD VSS sg13g2_dlygate4sd3_1
xrun_n run_n run_delay2 EN VDD VSS sg13g2_nand2_1
xrun RUN run_n VDD VSS sg13g2_inv_2
cw_run RUN VSS 20f
.ends wancal_power
