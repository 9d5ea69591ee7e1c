.subckt wancal_bias IBIAS EN PD NBIAS VDD VSS

* enable buffer
* PD drives the power-down inputs of the other blocks (about 50 fF)
xpd_n PD EN VSS VSS sg13_lv_nmos w=1u l=0.13u
xpd_p PD EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xenable_n enable PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenable_p enable PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* bias diode
* IBIAS keeps flowing in power-down, so the diode stays at its operating point and
* NBIAS only has to charge the mirror gates at wake. The 1 pF of the IBIAS pad is the
* reservoir for that charge and sets the settling, about 36 ns per time constant.
* weak inversion at 1 uA keeps the mirror saturation voltage near 0.1 V
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=0.25u
cw_ibias IBIAS VSS 3f

* NBIAS switch
xpass_n IBIAS enable NBIAS VSS sg13_lv_nmos w=1u l=0.13u
xpass_p IBIAS PD NBIAS VDD sg13_lv_pmos w=1u l=0.13u
xclamp NBIAS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
cw_nbias NBIAS VSS 5f
.ends wancal_bias
