.subckt wancal_comparator INP INN CLKC OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF NBIAS PD VDD VSS

* clock gating
xclock_inv clock_b CLKC VDD VSS wancal_comparator_inv
xevaluate evaluate clock_b PD VDD VSS wancal_comparator_nor
xevaluate_inv evaluate_b evaluate VDD VSS wancal_comparator_inv

* precharge
* in power-down the integration nodes are parked at VSS, not VDD, because the gate
* leakage of the trim and load capacitors reached 0.26 uA at ff and 85 c
xprecharge_nor precharge_n CLKC PD VDD VSS wancal_comparator_nor
xprecharge_inv precharge precharge_n VDD VSS wancal_comparator_inv
xprecharge_p integ_p precharge VDD VDD sg13_lv_pmos w=1u l=0.13u
xprecharge_n integ_n precharge VDD VDD sg13_lv_pmos w=1u l=0.13u
xpark_p integ_p PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpark_n integ_n PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpark_latch_p latch_p PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xpark_latch_n latch_n PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* input pair at about 26 uA a side
* the short channel flattens I/gm over temperature, and the width keeps the gate-source
* voltage low enough for the tail at 0.475 V common mode and ss_cold
xinput_p integ_p INP source_p VSS sg13_lv_nmos w=20u l=0.25u ng=4
xinput_n integ_n INN source_n VSS sg13_lv_nmos w=20u l=0.25u ng=4

* split tail with degeneration
* the resistor carries no dc current, so it costs no headroom. It makes the trim gain
* follow I*R more than the pair's I/gm, which rises with temperature, and rhigh is used
* because its negative temperature coefficient offsets part of that rise.
xdegenerate source_p source_n VSS rhigh w=0.5u l=1.28u
xtail_switch_p source_p evaluate mirror_p VSS sg13_lv_nmos w=3u l=0.13u
xtail_switch_n source_n evaluate mirror_n VSS sg13_lv_nmos w=3u l=0.13u
* 26 times the bias diode (0.5u/0.25u), same length
xtail_p mirror_p NBIAS VSS VSS sg13_lv_nmos w=13u l=0.25u ng=4
xtail_n mirror_n NBIAS VSS VSS sg13_lv_nmos w=13u l=0.25u ng=4

* integration capacitance
* the fixed load and the trim array set the noise bandwidth. The load was 7.1u beside an
* estimated 2 fF of wiring; the drawn cell puts about 16 fF of wiring and junction on each
* integration node, so the load gives up 2u and the total, which sets the trim gain, is kept.
xload_p VSS integ_p VSS VSS sg13_lv_nmos w=5.1u l=0.5u ng=2
xload_n VSS integ_n VSS VSS sg13_lv_nmos w=5.1u l=0.5u ng=2

* latch
* the tail's length sets how far the integration nodes fall before the latch nodes rise. At
* 0.13u the latch released after 55 mV at ff, 1.08 V and 85 C, which cut the integration to
* 0.6 ns and lifted the noise estimate to 0.44 mV; at 0.18u it integrates 1.3 ns there
xlatch_tail latch_top evaluate_b VDD VDD sg13_lv_pmos w=1.5u l=0.18u
xlatch_pp latch_p latch_n latch_top VDD sg13_lv_pmos w=0.8u l=0.13u
xlatch_pn latch_n latch_p latch_top VDD sg13_lv_pmos w=0.8u l=0.13u
xlatch_np latch_p latch_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xlatch_nn latch_n latch_p VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xlatch_ip latch_p integ_p VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xlatch_in latch_n integ_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* output buffers
xbuffer_p1 latch_pb latch_p VDD VSS wancal_comparator_inv
xbuffer_p2 OUTP latch_pb VDD VSS wancal_comparator_drive
xbuffer_n1 latch_nb latch_n VDD VSS wancal_comparator_inv
xbuffer_n2 OUTN latch_nb VDD VSS wancal_comparator_drive

* trim drivers
* each driver is scaled with its bit so that every group sees about the same RC while the
* integration node moves; by hand estimate the largest charges its 80 fF with an RC under
* 0.1 ns, well inside the 1.5 ns integration. A fixed-size driver of 0.2u made the large
* groups lose weight and broke monotonicity at the carries. The drivers are kept this
* small because their leakage counts in the power-down current (2.56u a side for bit 5).
* Bit 0 sits at the smallest width of the kit.
xtrim_b5 trim_b5 TRIM5 VDD VSS wancal_comparator_trim_driver width=2.56u
xtrim_b4 trim_b4 TRIM4 VDD VSS wancal_comparator_trim_driver width=1.28u
xtrim_b3 trim_b3 TRIM3 VDD VSS wancal_comparator_trim_driver width=0.64u
xtrim_b2 trim_b2 TRIM2 VDD VSS wancal_comparator_trim_driver width=0.32u
xtrim_b1 trim_b1 TRIM1 VDD VSS wancal_comparator_trim_driver width=0.16u
xtrim_b0 trim_b0 TRIM0 VDD VSS wancal_comparator_trim_driver width=0.15u
xtrim_t5 trim_t5 trim_b5 VDD VSS wancal_comparator_trim_driver width=2.56u
xtrim_t4 trim_t4 trim_b4 VDD VSS wancal_comparator_trim_driver width=1.28u
xtrim_t3 trim_t3 trim_b3 VDD VSS wancal_comparator_trim_driver width=0.64u
xtrim_t2 trim_t2 trim_b2 VDD VSS wancal_comparator_trim_driver width=0.32u
xtrim_t1 trim_t1 trim_b1 VDD VSS wancal_comparator_trim_driver width=0.16u
xtrim_t0 trim_t0 trim_b0 VDD VSS wancal_comparator_trim_driver width=0.15u
xtrim_h trim_h HALF VDD VSS wancal_comparator_trim_driver width=0.15u

* trim capacitors
* a unit is on when its channel terminal is low. The p side follows TRIM and the n side
* its complement, so the sum stays constant and a higher code raises the trip point.
* one 0.61u unit is about 2.5 fF on and 0.9 fF off; the unit sets the trim gain, which
* spans 1.7 mV a step at ff to 2.3 mV at ss_hot, so that the range reaches 50 mV at ff
* while no step passes 2.4 mV at ss_hot. Each bit is one finger of 2^k units, because
* the model gives a multi-finger device several percent less capacitance per finger,
* which skews the binary weights. Bit 4 is 0.14 unit and bit 5 0.5 unit short of their
* binary widths, which evens the steps at codes 16, 32 and 48 with the others.
xcap_p5 trim_b5 integ_p trim_b5 VSS sg13_lv_nmos w=19.215u l=0.3u
xcap_p4 trim_b4 integ_p trim_b4 VSS sg13_lv_nmos w=9.675u l=0.3u
xcap_p3 trim_b3 integ_p trim_b3 VSS sg13_lv_nmos w=4.87u l=0.3u
xcap_p2 trim_b2 integ_p trim_b2 VSS sg13_lv_nmos w=2.435u l=0.3u
xcap_p1 trim_b1 integ_p trim_b1 VSS sg13_lv_nmos w=1.215u l=0.3u
xcap_p0 trim_b0 integ_p trim_b0 VSS sg13_lv_nmos w=0.61u l=0.3u
xcap_n5 trim_t5 integ_n trim_t5 VSS sg13_lv_nmos w=19.215u l=0.3u
xcap_n4 trim_t4 integ_n trim_t4 VSS sg13_lv_nmos w=9.675u l=0.3u
xcap_n3 trim_t3 integ_n trim_t3 VSS sg13_lv_nmos w=4.87u l=0.3u
xcap_n2 trim_t2 integ_n trim_t2 VSS sg13_lv_nmos w=2.435u l=0.3u
xcap_n1 trim_t1 integ_n trim_t1 VSS sg13_lv_nmos w=1.215u l=0.3u
xcap_n0 trim_t0 integ_n trim_t0 VSS sg13_lv_nmos w=0.61u l=0.3u

* half step
* one unit on the p side, switched in after the search, centres the residue of the
* binary search on zero. Its twin on the n side stays off to balance the load.
xcap_ph trim_h integ_p trim_h VSS sg13_lv_nmos w=0.61u l=0.3u
xcap_nh VDD integ_n VDD VSS sg13_lv_nmos w=0.61u l=0.3u
.ends wancal_comparator

.subckt wancal_comparator_inv Y A VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends wancal_comparator_inv

* drives a standard-cell input and the wire to the SAR logic
.subckt wancal_comparator_drive Y A VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends wancal_comparator_drive

.subckt wancal_comparator_nor Y A B VDD VSS
xna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpa stack A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xpb Y B stack VDD sg13_lv_pmos w=1.2u l=0.13u
.ends wancal_comparator_nor

.subckt wancal_comparator_trim_driver Y A VDD VSS width=0.2u
xn Y A VSS VSS sg13_lv_nmos w={width} l=0.13u
xp Y A VDD VDD sg13_lv_pmos w={width} l=0.13u
.ends wancal_comparator_trim_driver
