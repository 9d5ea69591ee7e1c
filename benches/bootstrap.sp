wancal_bootstrap: on-resistance, tracking error and terminal stress

* supplies
vsupply vddx 0 {vdd}
rvdd vddx vddl 0.5
lvdd vddl vdd 1n
vground vssx 0 0
rvss vssx vssl 0.5
lvss vssl vss 1n
vcmsrc cmx 0 {vcm}
rcm cmx cml 10
lcm cml cm 1.5n
ccmpad cm 0 1p
vpd pd 0 0

* sampling clock from a kit buffer: hold to 40 ns, track 40 to 140 ns
vclk clk 0 pulse(0 {vdd} 40n 100p 100p 100n 1u)
xclkbuf cks clk vdd vss sg13g2_buf_4

* settling from an empty top plate towards 1 V
vina ina 0 1.0
rina ina ina1 1k
cpada ina1 0 1p
* this instance's own supply current, for its energy per sampling period
vsense_up vdd vdd_up 0
xup ina1 outa cks pd vdd_up vss wancal_bootstrap
carraya outa cm 1.11p
cpara outa 0 45f

* settling from a full top plate towards 0 V
vinb inb 0 0
rinb inb inb1 1k
cpadb inb1 0 1p
xdown inb1 outb cks pd vdd vss wancal_bootstrap
carrayb outb cm 1.11p
cparb outb 0 45f

* on-resistance: input ramped through the track phase, output held 10 mV below it
vramp inr 0 pwl(0 0 50n 0 130n 1.0 160n 1.0)
eoffset outr1 0 inr 0 1
voffset outr1 outr 10m
xron inr outr cks pd vdd vss wancal_bootstrap

.csparam supply={vdd}
.ic v(outa)=0 v(outb)=1.0
.tran 20p 160n

.control
run

* top plates and their sources at the sampling edge, judged by wancal.benches.bootstrap_post
set wr_singlescale
set wr_vecnames
wrdata tracking.txt v(cks) v(outa) v(ina) v(outb) v(inb)

* supply energy of one tracking phase and the hold that follows it, full-scale step up
meas tran charge_up integ i(vsense_up) from=0 to=160n
let e_period_fj = charge_up*supply*1e15
print e_period_fj

let iron = abs(i(voffset))
meas tran i_ron_min min iron from=52n to=130n
meas tran i_ron_max max iron from=52n to=130n
let vmax = 0
foreach inst xup xdown xron
  let pair = vector(19)
  let pair[0] = vecmax(abs(v({$inst}.ct)-v({$inst}.gate)))
  let pair[1] = vecmax(abs(v({$inst}.ct)-v(vdd)))
  let pair[2] = vecmax(abs(v({$inst}.gate)-v(vdd)))
  let pair[3] = vecmax(abs(v({$inst}.x)-v(vdd)))
  let pair[4] = vecmax(abs(v({$inst}.cb)-v(vss)))
  let pair[5] = vecmax(abs(v({$inst}.cb)-v({$inst}.discharge)))
  let pair[6] = vecmax(abs(v({$inst}.gate)-v({$inst}.cb)))
  let pair[7] = vecmax(abs(v({$inst}.gate)-v({$inst}.x)))
  let pair[8] = vecmax(abs(v({$inst}.x)-v({$inst}.ct)))
  let pair[9] = vecmax(abs(v({$inst}.x)-v({$inst}.cb)))
  let pair[10] = vecmax(abs(v({$inst}.xb)-v({$inst}.x)))
  let pair[11] = vecmax(abs(v({$inst}.xb)-v({$inst}.ct)))
  let pair[12] = vecmax(abs(v({$inst}.xb)-v({$inst}.cb)))
  let pair[13] = vecmax(abs(v({$inst}.x)-v({$inst}.kick)))
  let pair[14] = vecmax(abs(v({$inst}.ct)-v({$inst}.cb)))
  let pair[15] = vecmax(abs(v({$inst}.cb)-v(vdd)))
  let pair[16] = vecmax(abs(v({$inst}.x)-v({$inst}.reset)))
  let pair[17] = vecmax(abs(v({$inst}.ct)-v({$inst}.reset)))
  let pair[18] = vecmax(abs(v(vdd)-v(vss)))
  if vecmax(pair) > vmax
    let vmax = vecmax(pair)
  end
end

* switch terminals, which differ per instance
let edge = vector(15)
let edge[0] = vecmax(abs(v(xup.gate)-v(ina1)))
let edge[1] = vecmax(abs(v(xup.gate)-v(outa)))
let edge[2] = vecmax(abs(v(ina1)-v(outa)))
let edge[3] = vecmax(abs(v(xup.cb)-v(outa)))
let edge[4] = vecmax(abs(v(xup.cb)-v(ina1)))
let edge[5] = vecmax(abs(v(xdown.gate)-v(inb1)))
let edge[6] = vecmax(abs(v(xdown.gate)-v(outb)))
let edge[7] = vecmax(abs(v(inb1)-v(outb)))
let edge[8] = vecmax(abs(v(xdown.cb)-v(outb)))
let edge[9] = vecmax(abs(v(xdown.cb)-v(inb1)))
let edge[10] = vecmax(abs(v(xron.gate)-v(inr)))
let edge[11] = vecmax(abs(v(xron.gate)-v(outr)))
let edge[12] = vecmax(abs(v(inr)-v(outr)))
let edge[13] = vecmax(abs(v(xron.cb)-v(outr)))
let edge[14] = vecmax(abs(v(xron.cb)-v(inr)))
if vecmax(edge) > vmax
  let vmax = vecmax(edge)
end
let v_stress_max = vmax
let v_supply_peak = vecmax(v(vdd)-v(vss))
print v_stress_max v_supply_peak
let ron_max_ohm = 0.01/i_ron_min
let ron_min_ohm = 0.01/i_ron_max
print ron_max_ohm ron_min_ohm
.endc
.end
