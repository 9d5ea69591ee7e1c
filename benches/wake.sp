wancal wake: enable to the first valid code of a near-zero input
.include ../spice/wancal_cdac.spice
.include ../spice/wancal_core.spice
.include ../spice/wancal.spice
.include board.spice

.param tclk=500n tsamp=100n tfirst=400n ten=100n vin_lsb=0.5
.param vin={vin_lsb*2/1024}

vclk clk_source 0 pulse(0 {vdd} {tfirst} 200p 200p {tsamp-200p} {tclk})
ven en_source 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
vinp inp_source 0 {vcm+vin/2}
vinn inn_source 0 {vcm-vin/2}

.param tstop=850n
* start from rest with the bias diode near its operating point, and raise EN 100 ns later,
* because a full operating point of the latches and the floating bootstrap latch does not converge
.ic v(ibias)=0.35
.tran 100p {tstop} uic
.save v(en) v(clk) v(ready) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3)
+ v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

.meas tran tclk_ns param='tclk*1e9'
.meas tran tsamp_ns param='tsamp*1e9'
.meas tran tfirst_ns param='tfirst*1e9'
.meas tran vin_in_lsb param='vin_lsb'
.meas tran vdd_volts param='vdd'
.meas tran t_en when v(en)='vdd/2' rise=1
.meas tran t_ready when v(ready)='vdd/2' rise=1
.meas tran t_done when v(done)='vdd/2' rise=1
.meas tran level9 find v(d9) when v(done)='vdd/2' rise=1
.meas tran level8 find v(d8) when v(done)='vdd/2' rise=1
.meas tran level7 find v(d7) when v(done)='vdd/2' rise=1
.meas tran level6 find v(d6) when v(done)='vdd/2' rise=1
.meas tran level5 find v(d5) when v(done)='vdd/2' rise=1
.meas tran level4 find v(d4) when v(done)='vdd/2' rise=1
.meas tran level3 find v(d3) when v(done)='vdd/2' rise=1
.meas tran level2 find v(d2) when v(done)='vdd/2' rise=1
.meas tran level1 find v(d1) when v(done)='vdd/2' rise=1
.meas tran level0 find v(d0) when v(done)='vdd/2' rise=1
.meas tran residue_mv find par('(v(xdut.xcore.topp)-v(xdut.xcore.topn))*1000') when v(done)='vdd/2' rise=1
.meas tran trim5 find v(xdut.trim5) when v(ready)='vdd/2' rise=1
.meas tran trim4 find v(xdut.trim4) when v(ready)='vdd/2' rise=1
.meas tran trim3 find v(xdut.trim3) when v(ready)='vdd/2' rise=1
.meas tran trim2 find v(xdut.trim2) when v(ready)='vdd/2' rise=1
.meas tran trim1 find v(xdut.trim1) when v(ready)='vdd/2' rise=1
.meas tran trim0 find v(xdut.trim0) when v(ready)='vdd/2' rise=1
.end
