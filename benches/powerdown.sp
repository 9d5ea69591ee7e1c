wancal powerdown: supply current with enable low
.include ../spice/wancal_cdac.spice
.include ../spice/wancal_core.spice
.include ../spice/wancal.spice
.include board.spice

.param tclk=500n tsamp=100n tfirst=100n

* the host keeps the clock running and holds full-scale inputs while the macro sleeps
vclk clk_source 0 pulse(0 {vdd} {tfirst} 200p 200p {tsamp-200p} {tclk})
ven en_source 0 0
vinp inp_source 0 {vref}
vinn inn_source 0 0

.ic v(ibias)=0.35
.tran 1n 1000n uic
.save v(xdut.xcore.cks) i(vvdd)
.meas tran i_vdd_ua avg par('-i(vvdd)*1e6') from=500n to=1000n
.meas tran gate_max_mv max par('v(xdut.xcore.cks)*1000') from=500n to=1000n
.end
