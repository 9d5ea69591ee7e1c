sar logic: one conversion with comparator and delay-cell stand-ins

* supplies, the sar on its own bond wires
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd_wire 0.5
lvdd vdd_wire vdd 1n
vvss vss_source 0 0
rvss vss_source vss_wire 0.5
lvss vss_wire vss 1n
vstim vstim 0 {vdd}

* clock and enable pins
vclk clk_source 0 pulse(0 {vdd} 5n 200p 200p 100n 500n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_source en 50

* start-up controller outputs through kit buffers, calibration already over
vcal cal_source 0 0
vready ready_source 0 pwl(0 0 1n 0 1.1n {vdd})
xcal cal cal_source vstim 0 sg13g2_buf_1
xready ready ready_source vstim 0 sg13g2_buf_1

* comparator stand-in: a dac model of the gate drives against a fixed input of
* 100.3 lsb, held while the delayed clock is high so switching cannot flip it
.param xin=100.3
eclkc_copy clkc_copy 0 clkc 0 1
rclkc_delay clkc_copy clkc_rc 1k
cclkc_delay clkc_rc 0 1.443p
bclkc_late clkc_late 0 v = {vdd}*0.5*(1+tanh(40*(v(clkc_rc)-0.5*{vdd})))
bresidue residue 0 v = xin
+ - 256*(v(dn8)-v(up8))/{vdd} - 128*(v(dn7)-v(up7))/{vdd} - 64*(v(dn6)-v(up6))/{vdd}
+ - 32*(v(dn5)-v(up5))/{vdd} - 16*(v(dn4)-v(up4))/{vdd} - 8*(v(dn3)-v(up3))/{vdd}
+ - 4*(v(dn2)-v(up2))/{vdd} - 2*(v(dn1)-v(up1))/{vdd} - (v(dn0)-v(up0))/{vdd}
bsign sign 0 v = 0.5*(1+tanh(10*v(residue)))
bhold_control hold_control 0 v = {vdd} - v(clkc_late)
btrack 0 decision i = 1m*(v(sign)-v(decision))*0.5*(1+tanh(20*(v(hold_control)-0.5*{vdd})))
cdecision decision 0 100f
boutp outp_source 0 v = {vdd}*v(decision)*0.5*(1+tanh(20*(v(clkc_late)-0.5*{vdd})))
boutn outn_source 0 v = {vdd}*(1-v(decision))*0.5*(1+tanh(20*(v(clkc_late)-0.5*{vdd})))
routp outp_source outp 1k
routn outn_source outn 1k
coutp outp 0 10f
coutn outn 0 10f

* delay-cell stand-in: an rc that charges in 10 ns and empties in 0.3 ns
bdelay 0 dly_ramp i = (v(dlyin)-v(dly_ramp))*(v(dlyin) > v(dly_ramp) ? 1/14.43k : 1/0.433k)
cdelay dly_ramp 0 1p
bdlyout dlyout_source 0 v = {vdd}*0.5*(1+tanh(40*(v(dly_ramp)-0.5*{vdd})))
rdlyout dlyout_source dlyout 1k
cdlyout dlyout 0 10f
cdlyin dlyin 0 5f

* next-stage loads: gate drives 5 fF (group 0) to 50 fF (group 8) plus 10 fF wire
.param cw=10f
cup8 up8 0 {50f+cw}
cupb8 upb8 0 {50f+cw}
cdn8 dn8 0 {50f+cw}
cdnb8 dnb8 0 {50f+cw}
ccm8 cm8 0 {50f+cw}
ccmb8 cmb8 0 {50f+cw}
cup7 up7 0 {44.375f+cw}
cupb7 upb7 0 {44.375f+cw}
cdn7 dn7 0 {44.375f+cw}
cdnb7 dnb7 0 {44.375f+cw}
ccm7 cm7 0 {44.375f+cw}
ccmb7 cmb7 0 {44.375f+cw}
cup6 up6 0 {38.75f+cw}
cupb6 upb6 0 {38.75f+cw}
cdn6 dn6 0 {38.75f+cw}
cdnb6 dnb6 0 {38.75f+cw}
ccm6 cm6 0 {38.75f+cw}
ccmb6 cmb6 0 {38.75f+cw}
cup5 up5 0 {33.125f+cw}
cupb5 upb5 0 {33.125f+cw}
cdn5 dn5 0 {33.125f+cw}
cdnb5 dnb5 0 {33.125f+cw}
ccm5 cm5 0 {33.125f+cw}
ccmb5 cmb5 0 {33.125f+cw}
cup4 up4 0 {27.5f+cw}
cupb4 upb4 0 {27.5f+cw}
cdn4 dn4 0 {27.5f+cw}
cdnb4 dnb4 0 {27.5f+cw}
ccm4 cm4 0 {27.5f+cw}
ccmb4 cmb4 0 {27.5f+cw}
cup3 up3 0 {21.875f+cw}
cupb3 upb3 0 {21.875f+cw}
cdn3 dn3 0 {21.875f+cw}
cdnb3 dnb3 0 {21.875f+cw}
ccm3 cm3 0 {21.875f+cw}
ccmb3 cmb3 0 {21.875f+cw}
cup2 up2 0 {16.25f+cw}
cupb2 upb2 0 {16.25f+cw}
cdn2 dn2 0 {16.25f+cw}
cdnb2 dnb2 0 {16.25f+cw}
ccm2 cm2 0 {16.25f+cw}
ccmb2 cmb2 0 {16.25f+cw}
cup1 up1 0 {10.625f+cw}
cupb1 upb1 0 {10.625f+cw}
cdn1 dn1 0 {10.625f+cw}
cdnb1 dnb1 0 {10.625f+cw}
ccm1 cm1 0 {10.625f+cw}
ccmb1 cmb1 0 {10.625f+cw}
cup0 up0 0 {5f+cw}
cupb0 upb0 0 {5f+cw}
cdn0 dn0 0 {5f+cw}
cdnb0 dnb0 0 {5f+cw}
ccm0 cm0 0 {5f+cw}
ccmb0 cmb0 0 {5f+cw}
cclkc clkc 0 30f
ccks cks 0 40f
ccalsh calsh 0 30f
ccalshb calshb 0 30f
cstrobe strobe 0 5f
ccmpq cmpq 0 5f
cd9 d9 0 20f
cd8 d8 0 20f
cd7 d7 0 20f
cd6 d6 0 20f
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdone done 0 20f

xsar clk en cal ready outp outn clkc dlyin dlyout cks calsh calshb
+ up8 upb8 dn8 dnb8 cm8 cmb8 up7 upb7 dn7 dnb7 cm7 cmb7 up6 upb6 dn6 dnb6 cm6 cmb6
+ up5 upb5 dn5 dnb5 cm5 cmb5 up4 upb4 dn4 dnb4 cm4 cmb4 up3 upb3 dn3 dnb3 cm3 cmb3
+ up2 upb2 dn2 dnb2 cm2 cmb2 up1 upb1 dn1 dnb1 cm1 cmb1 up0 upb0 dn0 dnb0 cm0 cmb0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done strobe cmpq vdd vss wancal_sar

.tran 1n 265n

* code at the rising edge of done, so d must already be settled
.meas tran bit9 find v(d9) when v(done)={0.5*vdd} rise=1
.meas tran bit8 find v(d8) when v(done)={0.5*vdd} rise=1
.meas tran bit7 find v(d7) when v(done)={0.5*vdd} rise=1
.meas tran bit6 find v(d6) when v(done)={0.5*vdd} rise=1
.meas tran bit5 find v(d5) when v(done)={0.5*vdd} rise=1
.meas tran bit4 find v(d4) when v(done)={0.5*vdd} rise=1
.meas tran bit3 find v(d3) when v(done)={0.5*vdd} rise=1
.meas tran bit2 find v(d2) when v(done)={0.5*vdd} rise=1
.meas tran bit1 find v(d1) when v(done)={0.5*vdd} rise=1
.meas tran bit0 find v(d0) when v(done)={0.5*vdd} rise=1
.meas tran code param='512*(bit9>0.5*vdd) + 256*(bit8>0.5*vdd) + 128*(bit7>0.5*vdd)
+ + 64*(bit6>0.5*vdd) + 32*(bit5>0.5*vdd) + 16*(bit4>0.5*vdd) + 8*(bit3>0.5*vdd)
+ + 4*(bit2>0.5*vdd) + 2*(bit1>0.5*vdd) + (bit0>0.5*vdd)'

* conversion time, stand-ins included
.meas tran t_conv trig v(clk) val={0.5*vdd} fall=1 targ v(done) val={0.5*vdd} rise=1
.meas tran t_conv_logic_ns param='t_conv*1e9'

* supply charge from the start of tracking to after done, spread over one 500 ns
* period at 2 MS/s; the idle rest of the period only leaks
.meas tran q_vdd integ i(vvdd) from=5n to=265n
.meas tran i_sar_ua param='-q_vdd/500n*1e6'

.end
