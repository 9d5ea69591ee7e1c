delay

* supplies through bond wires
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd_wire 0.5
lvdd vdd_wire vdd 1n
vvss vss_source 0 0
rvss vss_source vss_wire 0.5
lvss vss_wire vss 1n
vsense vdd vdd_delay 0

* bias current and enable
iibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p
ven enable_source 0 pwl(0 {vdd} 190n {vdd} 190.2n 0)
ren enable_source enable 50
xbias ibias enable pd nbias vdd vss wancal_bias

* DLYIN from a kit buffer, 60 ns period, high for 30 ns
vinput input_source 0 pulse(0 {vdd} 5n 150p 150p 30n 60n)
xinput in input_source vdd vss sg13g2_buf_1

xdut in out nbias pd vdd_delay vss wancal_delay

* SAR logic input and wire
xload load out vdd vss sg13g2_inv_1
cwire out vss 3f

.tran 20p 200n
.meas tran rise_delay trig v(in) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran fall_delay trig v(in) val={vdd/2} fall=2 targ v(out) val={vdd/2} fall=2
.meas tran t_rise_ns param='rise_delay*1e9'
.meas tran t_fall_ns param='fall_delay*1e9'
.meas tran cycle_charge integ i(vsense) from=64n to=124n
.meas tran e_cycle_pj param='cycle_charge*vdd*1e12'
.meas tran static_high avg i(vsense) from=90n to=94n
.meas tran static_low avg i(vsense) from=114n to=124n
.meas tran i_static_na param='max(abs(static_high), abs(static_low))*1e9'
.meas tran out_pd find v(out) at=199n
.meas tran out_pd_mv param='out_pd*1000'

.end
