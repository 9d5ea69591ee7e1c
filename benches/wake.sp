wancal wake: enable to the first valid code of a near-zero input
.include ../spice/wancal_core.spice
.include ../spice/wancal.spice
.include board.spice

.param tclk=500n tsamp=100n tfirst=100n ten=20n vin_lsb=0.5
.param vin={vin_lsb*2/1024}

vclk clk_source 0 pulse(0 {vdd} {tfirst} 200p 200p {tsamp-200p} {tclk})
ven en_source 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
vinp inp_source 0 {vcm+vin/2}
vinn inn_source 0 {vcm-vin/2}

.param tstop=1100n
.tran 100p {tstop}
.save v(en) v(clk) v(ready) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.xcore.trim5) v(xdut.xcore.trim4) v(xdut.xcore.trim3)
+ v(xdut.xcore.trim2) v(xdut.xcore.trim1) v(xdut.xcore.trim0)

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
.meas tran trim5 find v(xdut.xcore.trim5) when v(ready)='vdd/2' rise=1
.meas tran trim4 find v(xdut.xcore.trim4) when v(ready)='vdd/2' rise=1
.meas tran trim3 find v(xdut.xcore.trim3) when v(ready)='vdd/2' rise=1
.meas tran trim2 find v(xdut.xcore.trim2) when v(ready)='vdd/2' rise=1
.meas tran trim1 find v(xdut.xcore.trim1) when v(ready)='vdd/2' rise=1
.meas tran trim0 find v(xdut.xcore.trim0) when v(ready)='vdd/2' rise=1
.end
