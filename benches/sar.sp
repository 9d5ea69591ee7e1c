sar logic: wake of the logic supply and one conversion, with comparator and delay-cell stand-ins
.include ../spice/wancal_power.spice

* supplies, the sar on its own bond wires
* VDD and the stimulus supply ramp up in the first nanosecond, so the operating point is the
* unpowered circuit. From VDD at full value the operating point failed, and the transient
* fallback left a state at slow_cold (ss, 1.08 V, -40 c, typical passives) whose run did not end
vvdd vdd_source 0 pwl(0 0 1n {vdd})
rvdd vdd_source vdd_wire 0.5
lvdd vdd_wire vdd 1n
* the supply decoupling of the core, 10 pF behind 11 ohm
cvdd_decap vdd vdd_decap 10p
rvdd_decap vdd_decap 0 11
vvss vss_source 0 0
rvss vss_source vss_wire 0.5
lvss vss_wire vss 1n
vstim vstim 0 pwl(0 0 1n {vdd})

* clock and enable pins
* the first clock comes after RUN has risen at every corner
vclk clk_source 0 pulse(0 {vdd} 80n 200p 200p 100n 500n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_source en 50

* logic supply, with a kit inverter for the bias block's PD
xpd pd en vdd vss sg13g2_inv_1
xpower en pd vddl rstn run vdd vss wancal_power

* start-up controller outputs through kit buffers, calibration already over
vcal cal_source 0 0
vready ready_source 0 pwl(0 0 1n 0 1.1n {vdd})
vtrim trim_source 0 0
xcal cal cal_source vstim 0 sg13g2_buf_1
xready readyl ready_source vstim 0 sg13g2_buf_1
xtrim trim trim_source vstim 0 sg13g2_buf_1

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
* the charge and discharge conductances blend over 10 mV, because a hard switch between
* them chatters while RUN holds DLYIN at the level of the ramp
bdelay 0 dly_ramp i = (v(dlyin)-v(dly_ramp))*(1/14.43k + (1/0.433k-1/14.43k)*0.5*(1-tanh((v(dlyin)-v(dly_ramp))/10m)))
cdelay dly_ramp 0 1p
bdlyout dlyout_source 0 v = {vdd}*0.5*(1+tanh(40*(v(dly_ramp)-0.5*{vdd})))
rdlyout dlyout_source dlyout 1k
cdlyout dlyout 0 10f
cdlyin dlyin 0 5f

* next-stage loads: the final drivers of both arrays, 10 fF for groups 8 to 5 and 4 fF
* below, plus 10 fF of wire
.param cw=10f
cup8 up8 0 {10f+cw}
cdn8 dn8 0 {10f+cw}
ccm8 cm8 0 {10f+cw}
cup7 up7 0 {10f+cw}
cdn7 dn7 0 {10f+cw}
ccm7 cm7 0 {10f+cw}
cup6 up6 0 {10f+cw}
cdn6 dn6 0 {10f+cw}
ccm6 cm6 0 {10f+cw}
cup5 up5 0 {10f+cw}
cdn5 dn5 0 {10f+cw}
ccm5 cm5 0 {10f+cw}
cup4 up4 0 {4f+cw}
cdn4 dn4 0 {4f+cw}
ccm4 cm4 0 {4f+cw}
cup3 up3 0 {4f+cw}
cdn3 dn3 0 {4f+cw}
ccm3 cm3 0 {4f+cw}
cup2 up2 0 {4f+cw}
cdn2 dn2 0 {4f+cw}
ccm2 cm2 0 {4f+cw}
cup1 up1 0 {4f+cw}
cdn1 dn1 0 {4f+cw}
ccm1 cm1 0 {4f+cw}
cup0 up0 0 {4f+cw}
cdn0 dn0 0 {4f+cw}
ccm0 cm0 0 {4f+cw}
cclkc clkc 0 30f
ccks cks 0 40f
ccalsh calsh 0 10f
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
cready ready 0 20f
chalf half 0 5f
cctrim5 ctrim5 0 5f
cctrim4 ctrim4 0 5f
cctrim3 ctrim3 0 5f
cctrim2 ctrim2 0 5f
cctrim1 ctrim1 0 5f
cctrim0 ctrim0 0 5f

xsar clk rstn run cal readyl outp outn dlyout trim trim trim trim trim trim
+ clkc dlyin cks calsh up8 dn8 cm8 up7 dn7 cm7 up6 dn6 cm6 up5 dn5 cm5 up4 dn4 cm4
+ up3 dn3 cm3 up2 dn2 cm2 up1 dn1 cm1 up0 dn0 cm0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done ready half
+ ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 strobe cmpq vddl vdd vss wancal_sar

* a 0.2 ns maximum step carries the logic through the supply ramp: with 1 ns the run stopped
* with timestep too small at tt while VDDL passed 0.5 V
.tran 1n 340n 0 0.2n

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
.meas tran q_vdd integ i(vvdd) from=80n to=340n
.meas tran i_sar_ua param='-q_vdd/500n*1e6'

* logic supply at wake: inrush, and VDDL against VDD when the reset lets go
.meas tran inrush_ma max par('-i(vvdd)*1000') from=2n to=60n
.meas tran t_rstn when v(rstn)={0.5*vdd} rise=1
.meas tran t_run when v(run)={0.5*vdd} rise=1
.meas tran t_rstn_ns param='(t_rstn-2.1n)*1e9'
.meas tran run_after_rstn_ns param='(t_run-t_rstn)*1e9'
.meas tran vddl_at_rstn find v(vddl) when v(rstn)={0.5*vdd} rise=1
.meas tran vdd_at_rstn find v(vdd) when v(rstn)={0.5*vdd} rise=1
.meas tran vddl_at_rstn_pct param='vddl_at_rstn/vdd_at_rstn*100'

* logic supply during the conversion, from the sample edge to done
.meas tran vddl_start find v(vddl) when v(clk)={0.5*vdd} fall=1
.meas tran vddl_min min v(vddl) from=180n to=340n
.meas tran vddl_droop_mv param='(vddl_start-vddl_min)*1000'
.meas tran vddl_below_vdd_mv param='(vdd-vddl_min)*1000'

.end
