wancal powerdown: supply and reference currents with enable low, then the logic supply ramp at wake
.include ../spice/wancal_cdac.spice
.include ../spice/wancal_core.spice
.include ../spice/wancal_gate_level.spice
.include board.spice

.param tclk=500n tsamp=100n tfirst=100n ten=1000n

* the host keeps the clock running and holds full-scale inputs while the macro sleeps
vclk clk_source 0 pulse(0 {vdd} {tfirst} 200p 200p {tsamp-200p} {tclk})
ven en_source 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
vinp inp_source 0 {vref}
vinn inn_source 0 0

* the run ends after RUN has risen and before the trim search has made more than one
* decision, which comes later at the low supply. A run at ff that went on to 1060 ns
* stopped at the third decision with timestep too small in the deep-well diode of the
* p-side sampling switch
.param tstop={ten + (vdd > 1.1 ? 40n : 55n)}
.ic v(ibias)=0.35
.tran 1n {tstop} uic
.save i(vvdd) i(vvrefp) i(vvcm) i(vvrefn) v(vdd) v(en) v(inp) v(inn) v(xdut.vddl) v(xdut.rstn)
+ v(xdut.xcore.run) v(xdut.xcore.xbootp.gate) v(xdut.xcore.xbootn.gate)

* power-down, late in the sleep
.meas tran i_vdd_ua avg par('-i(vvdd)*1e6') from=500n to=1000n
.meas tran i_vrefp_ua avg par('-i(vvrefp)*1e6') from=500n to=1000n
.meas tran i_vcm_ua avg par('-i(vvcm)*1e6') from=500n to=1000n
.meas tran i_vrefn_ua avg par('-i(vvrefn)*1e6') from=500n to=1000n
.meas tran gate_input_p_mv max par('(v(xdut.xcore.xbootp.gate)-v(inp))*1000') from=500n to=1000n
.meas tran gate_input_n_mv max par('(v(xdut.xcore.xbootn.gate)-v(inn))*1000') from=500n to=1000n
.meas tran gate_input_max_mv param='max(gate_input_p_mv,gate_input_n_mv)'

* wake: reference currents while VDDL ramps and the forced gates hold, up to the rise of RUN.
* A measure window cannot end at another measure, so each is masked by RUN instead.
* The charges tell a ring from a path between the references, which would deliver
* picocoulombs in a few nanoseconds
.meas tran t_rstn when v(xdut.rstn)='vdd/2' rise=1 td={ten}
.meas tran t_run when v(xdut.xcore.run)='vdd/2' rise=1 td={ten}
.meas tran t_rstn_ns param='(t_rstn-ten-100p)*1e9'
.meas tran t_run_ns param='(t_run-ten-100p)*1e9'
.meas tran i_vrefp_ramp_ua max par('abs(i(vvrefp))*1e6*(v(xdut.xcore.run) < vdd/2)') from={ten} to={tstop}
.meas tran i_vcm_ramp_ua max par('abs(i(vvcm))*1e6*(v(xdut.xcore.run) < vdd/2)') from={ten} to={tstop}
.meas tran i_vrefn_ramp_ua max par('abs(i(vvrefn))*1e6*(v(xdut.xcore.run) < vdd/2)') from={ten} to={tstop}
.meas tran q_vrefp_ramp_fc integ par('-i(vvrefp)*1e15*(v(xdut.xcore.run) < vdd/2)') from={ten} to={tstop}
.meas tran q_vcm_ramp_fc integ par('-i(vvcm)*1e15*(v(xdut.xcore.run) < vdd/2)') from={ten} to={tstop}
.meas tran q_vrefn_ramp_fc integ par('-i(vvrefn)*1e15*(v(xdut.xcore.run) < vdd/2)') from={ten} to={tstop}
.meas tran inrush_ma max par('-i(vvdd)*1000*(v(xdut.xcore.run) < vdd/2)') from={ten} to={tstop}
.meas tran vddl_at_rstn find v(xdut.vddl) when v(xdut.rstn)='vdd/2' rise=1 td={ten}
.meas tran vdd_at_rstn find v(vdd) when v(xdut.rstn)='vdd/2' rise=1 td={ten}
.meas tran vddl_at_rstn_pct param='vddl_at_rstn/vdd_at_rstn*100'
.end
