bias

* supplies through bond wires
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd_wire 0.5
lvdd vdd_wire vdd 1n
vvss vss_source 0 0
rvss vss_source vss_wire 0.5
lvss vss_wire vss 1n
vsense_bias vdd vdd_bias 0
vsense_loads vdd vdd_loads 0

* bias current
iibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p

* enable low for 200 ns, high for 200 ns, then low again
ven enable_source 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0)
ren enable_source enable 50

xdut ibias enable pd nbias vdd_bias vss wancal_bias

* loads on NBIAS and PD
* the comparator and the delay cell sit idle, and 30 fF stands for the two
* bootstrap PD inputs and the wire
xcomparator vcm_node vcm_node vss outp outn vss vss vss vss vss vss vss nbias pd vdd_loads vss wancal_comparator
xdelay vss delay_out nbias pd vdd_loads vss wancal_delay
vcommon vcm_node 0 {vcm}
cload_pd pd vss 30f
xload_p load_p outp vdd_loads vss sg13g2_inv_1
xload_n load_n outn vdd_loads vss sg13g2_inv_1
xload_d load_d delay_out vdd_loads vss sg13g2_inv_1

.csparam supply={vdd}

.control
save nbias enable pd i(vsense_bias) i(vsense_loads)
tran 0.1n 600n

* settling to within 1% of the value reached 190 ns after EN
meas tran nbias_final find v(nbias) at=390n
let level = nbias_final*0.99
let half = supply/2
meas tran enable_rise when v(enable)=$&half rise=1
meas tran nbias_cross when v(nbias)=$&level cross=last from=200n to=390n
let nbias_settle_ns = (nbias_cross - enable_rise)*1e9
let nbias_mv = nbias_final*1000

* supply current while enabled, settled
meas tran current_on avg i(vsense_bias) from=300n to=390n
meas tran current_loads_on avg i(vsense_loads) from=300n to=390n
let i_on_ua = current_on*1e6
let i_on_loads_ua = current_loads_on*1e6

* power-down current, long after EN fell
meas tran current_bias avg i(vsense_bias) from=500n to=595n
meas tran current_loads avg i(vsense_loads) from=500n to=595n
let i_pd_ua = current_bias*1e6
let i_pd_loads_ua = current_loads*1e6
meas tran nbias_pd find v(nbias) at=595n
let nbias_pd_mv = nbias_pd*1000

echo "nbias_settle_ns = $&nbias_settle_ns"
echo "nbias_mv = $&nbias_mv"
echo "i_on_ua = $&i_on_ua"
echo "i_on_loads_ua = $&i_on_loads_ua"
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_loads_ua = $&i_pd_loads_ua"
echo "nbias_pd_mv = $&nbias_pd_mv"
.endc

.end
