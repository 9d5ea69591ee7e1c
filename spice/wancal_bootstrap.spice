* wancal_bootstrap, hand-written
.subckt wancal_bootstrap VIN VOUT CKS PD VDD VSS

* track enable
xpdinv pdb PD VDD VSS sg13g2_inv_1
xtrack trkb CKS pdb VDD VSS sg13g2_nand2_2

* on a falling CKS the switch turns off first, then the bottom plate is discharged, and the
* latch restore waits until the boost capacitor sits between VSS and VDD again. The discharge
* device also holds the bottom plate while the gate rises at the start of tracking.
xdischargedelay discharge trkb VDD VSS sg13g2_dlygate4sd3_1
xrestoredelay1 restore1 discharge VDD VSS sg13g2_dlygate4sd3_1
xrestoredelay2 restore2 restore1 VDD VSS sg13g2_dlygate4sd3_1
xrestoredelay3 restore3 restore2 VDD VSS sg13g2_dlygate4sd3_1
xrestorenand reset trkb restore3 VDD VSS sg13g2_nand2_1

* boost capacitor, top plate on the boosted node to keep its parasitic small
xboost ct cb cap_cmim w=12u l=12u  $ 220 fF, about 8x the gate node, for a 0.95 V boost
xcharge ct gate VDD ct sg13_lv_pmos w=1u l=0.13u
xdischarge cb discharge VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* sampling switch
xswitch VOUT gate VIN cb sg13_lv_nmos w=5u l=0.13u ng=2  $ ron near 200 ohm at ss_cold
xinput VIN gate cb cb sg13_lv_nmos w=0.3u l=0.3u  $ slow, so the bottom plate never leads VOUT by much

* gate driver supplied from the boost capacitor
xgateup gate x ct ct sg13_lv_pmos w=0.5u l=0.13u
xgatedown gate x cb cb sg13_lv_nmos w=1u l=0.13u

* floating latch, flipped by the kick capacitor on each edge of trkb
xlatchp xb x ct ct sg13_lv_pmos w=1u l=0.13u
xlatchn xb x cb cb sg13_lv_nmos w=0.3u l=0.13u
xkeepp x xb ct ct sg13_lv_pmos w=0.6u l=0.13u
xkeepn x xb cb cb sg13_lv_nmos w=0.15u l=0.5u  $ weaker than the restore device
xkickdrive kick trkb VDD VSS sg13g2_buf_2
xkick x kick cap_cmim w=12u l=12u  $ 216 fF against about 25 fF of drawn wiring and gates on x; 9u left the latch unflipped at ss_cold

* settles the latch in hold and at power-up; its well sits on ct, which is never below x or VDD
xrestore x reset VDD ct sg13_lv_pmos w=0.6u l=0.3u

* the nmos devices with bulk cb share one isolated p-well that follows the bottom plate
xwell cb VDD VSS isolbox w=7u l=15u  $ the hole holds the row of devices on cb

.ends wancal_bootstrap
