wancal wake ramp: reference and supply currents while the logic supply ramps after EN
.include ../spice/wancal_cdac.spice
.include ../spice/wancal_core.spice
.include ../spice/wancal_gate_level.spice
.include board.spice

.param tclk=500n tsamp=100n tfirst=400n ten=100n

* the host brings the inputs to mid-scale before it raises EN
vclk clk_source 0 pulse(0 {vdd} {tfirst} 200p 200p {tsamp-200p} {tclk})
ven en_source 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}

* the run ends after RUN has risen and before the trim search has made more than one
* decision, which comes later at the low supply
.param tstop={ten + (vdd > 1.1 ? 40n : 55n)}
.ic v(ibias)=0.35
* a 0.2 ns maximum step carries the logic through the supply ramp, where a longer step
* stopped the run with timestep too small as VDDL passed 0.5 V
.tran 1n {tstop} 0 0.2n uic
.save i(vvdd) i(vvrefp) i(vvcm) i(vvrefn) v(vdd) v(xdut.vddl) v(xdut.rstn) v(xdut.xcore.run)

* reference currents while VDDL ramps and the forced gates hold, up to the rise of RUN.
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
