.subckt wancal_delay IN OUT NBIAS PD VDD VSS

* input gating
* IN is gated with PD so that the timing node is held high in power-down
xinput_inv input_b IN VDD VSS wancal_delay_inv
xgate_na gated input_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgate_nb gated PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgate_pa gate_stack input_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xgate_pb gated PD gate_stack VDD sg13_lv_pmos w=1.2u l=0.13u

* starved stage
* the rising delay is the timing capacitor discharged by 2 uA from NBIAS, while the
* reset through the pmos takes well under a nanosecond
xreset timing gated VDD VDD sg13_lv_pmos w=2u l=0.13u
xstart timing gated starve VSS sg13_lv_nmos w=0.5u l=0.13u
* twice the bias diode (0.5u/0.25u), same length
xstarve starve NBIAS VSS VSS sg13_lv_nmos w=1u l=0.25u
* holds the starved node in power-down, when NBIAS is at VSS and the mirror is off
xhold starve PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* about 26 fF, sets 10 to 11.5 ns over the corners
xtiming timing VSS cap_cmim w=4.1u l=4.1u
cw_timing timing VSS 1f

* output stage
* long devices keep the crossover current small while the timing node ramps
xsense_n sensed timing VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xsense_p sensed timing VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xbuffer_1 sensed_b sensed VDD VSS wancal_delay_inv
xbuffer_2 OUT sensed_b VDD VSS wancal_delay_inv
.ends wancal_delay

.subckt wancal_delay_inv Y A VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends wancal_delay_inv
