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

* the run ends about 3.5 ns after the first DONE (stop below); tstop only bounds a run whose DONE
* never comes
.param tstop=850n
.csparam stop_time={tstop}
.csparam period={tclk}
.csparam track={tsamp}
.csparam first_rise={tfirst}
.csparam input_lsb={vin_lsb}
.csparam supply={vdd}

* at ff a 100 ps step could span most of the latch's regeneration, and from such a point Newton
* never converged again (design notes, "Whole converter: runs that stop at one point")
.csparam max_step={vdd > 1.3 ? 50e-12 : 100e-12}

* start from rest with the bias diode near its operating point, and raise EN 100 ns later,
* because a full operating point of the latches and the floating bootstrap latch does not converge
.ic v(ibias)=0.35

* sparse direct solver: the same answer in fewer seconds on some 1,500 transistors
.option klu

* a copy of DONE behind 5 kOhm and 1 pF, which passes half the supply about 3.5 ns after DONE,
* ends the run once the first code is out
edone_copy done_copy 0 done 0 1
rdone_late done_copy done_late 5k
cdone_late done_late 0 1p

.control
save en clk ready done done_late d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
save xdut.xcore.topp xdut.xcore.topn xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
save xdut.xcore.clkc xdut.xcore.xcmp.integ_p xdut.xcore.xcmp.integ_n
let half = supply/2
stop when v(done_late) > $&half
tran $&max_step $&stop_time uic

* timing
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1

* code, residue and trim code
meas tran level9 find v(d9) when v(done)=$&half rise=1
meas tran level8 find v(d8) when v(done)=$&half rise=1
meas tran level7 find v(d7) when v(done)=$&half rise=1
meas tran level6 find v(d6) when v(done)=$&half rise=1
meas tran level5 find v(d5) when v(done)=$&half rise=1
meas tran level4 find v(d4) when v(done)=$&half rise=1
meas tran level3 find v(d3) when v(done)=$&half rise=1
meas tran level2 find v(d2) when v(done)=$&half rise=1
meas tran level1 find v(d1) when v(done)=$&half rise=1
meas tran level0 find v(d0) when v(done)=$&half rise=1
let top_difference = (v(xdut.xcore.topp) - v(xdut.xcore.topn))*1000
meas tran residue_mv find top_difference when v(done)=$&half rise=1
meas tran trim5 find v(xdut.trim5) when v(ready)=$&half rise=1
meas tran trim4 find v(xdut.trim4) when v(ready)=$&half rise=1
meas tran trim3 find v(xdut.trim3) when v(ready)=$&half rise=1
meas tran trim2 find v(xdut.trim2) when v(ready)=$&half rise=1
meas tran trim1 find v(xdut.trim1) when v(ready)=$&half rise=1
meas tran trim0 find v(xdut.trim0) when v(ready)=$&half rise=1

let tclk_ns = period*1e9
let tsamp_ns = track*1e9
let tfirst_ns = first_rise*1e9
echo "tclk_ns = $&tclk_ns"
echo "tsamp_ns = $&tsamp_ns"
echo "tfirst_ns = $&tfirst_ns"
echo "vin_in_lsb = $&input_lsb"
echo "vdd_volts = $&supply"

* decisions for the trip point, read by the post script, and the wake for the datasheet's plot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata decisions.txt v(xdut.xcore.clkc) v(xdut.xcore.xcmp.integ_p) v(xdut.xcore.xcmp.integ_n) v(xdut.xcore.topp) v(xdut.xcore.topn) v(en) v(ready) v(done) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
.endc
.end
