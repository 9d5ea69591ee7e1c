wancal powerdown: supply and reference currents with enable low
.include ../spice/wancal_cdac.spice
.include ../spice/wancal_core.spice
.include ../spice/wancal_gate_level.spice
.include board.spice

.param tclk=500n tsamp=100n tfirst=100n

* the host keeps the clock running and holds full-scale inputs while the macro sleeps
vclk clk_source 0 pulse(0 {vdd} {tfirst} 200p 200p {tsamp-200p} {tclk})
ven en_source 0 0
vinp inp_source 0 {vref}
vinn inn_source 0 0

.ic v(ibias)=0.35
.tran 1n 1000n uic
.save i(vvdd) i(vvrefp) i(vvcm) i(vvrefn) v(inp) v(inn) v(xdut.xcore.xbootp.gate)
+ v(xdut.xcore.xbootn.gate)

* late in the sleep
.meas tran i_vdd_ua avg par('-i(vvdd)*1e6') from=500n to=1000n
.meas tran i_vrefp_ua avg par('-i(vvrefp)*1e6') from=500n to=1000n
.meas tran i_vcm_ua avg par('-i(vvcm)*1e6') from=500n to=1000n
.meas tran i_vrefn_ua avg par('-i(vvrefn)*1e6') from=500n to=1000n
.meas tran gate_input_p_mv max par('(v(xdut.xcore.xbootp.gate)-v(inp))*1000') from=500n to=1000n
.meas tran gate_input_n_mv max par('(v(xdut.xcore.xbootn.gate)-v(inn))*1000') from=500n to=1000n
.meas tran gate_input_max_mv param='max(gate_input_p_mv,gate_input_n_mv)'
.end
