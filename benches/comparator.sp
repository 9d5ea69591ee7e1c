comparator

* supplies through bond wires
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd_wire 0.5
lvdd vdd_wire vdd 1n
vvss vss_source 0 0
rvss vss_source vss_wire 0.5
lvss vss_wire vss 1n
* estimated supply decoupling of the core, without which the bond wires ring for the
* whole decision and slow every run about twofold. The series resistor damps the ring,
* which otherwise stopped one mismatch sample with a timestep error.
cdecouple vdd decouple 10p
rdecouple decouple vss 1

* bias current and enable
iibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p
ven enable_source 0 {vdd}
ren enable_source enable 50
xbias ibias enable pd nbias vdd vss wancal_bias

* top plates
* each input is a 1.1 pF top plate charged from an ideal source. The 100 kOhm keeps
* the plate floating for the few nanoseconds of a decision, so kickback stays on it.
vcommon common 0 {vcm}
vdiff_p inp_source common dc 0 ac 1
vdiff_n inn_source common 0
rtop_p inp_source inp 100k
rtop_n inn_source inn 100k
ctop_p inp vss 1.1p
ctop_n inn vss 1.1p

* clock from a kit buffer
vclock clock_source 0 dc 0 pulse(0 {vdd} 0.3n 150p 150p 10n 20n)
xclock clkc clock_source vdd vss sg13g2_buf_2

* trim code
* static during a run, so each kit buffer is modelled by its output resistance
vtrim5 trim5_source 0 0
vtrim4 trim4_source 0 0
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim5 trim5_source trim5 2k
rtrim4 trim4_source trim4 2k
rtrim3 trim3_source trim3 2k
rtrim2 trim2_source trim2 2k
rtrim1 trim1_source trim1 2k
rtrim0 trim0_source trim0 2k

vhalf half_source 0 0
rhalf half_source half 2k
* the comparator's own supply current, for its energy per decision
vsense_dut vdd vdd_dut 0
xdut inp inn clkc outp outn trim5 trim4 trim3 trim2 trim1 trim0 half nbias pd vdd_dut vss wancal_comparator

* SAR logic inputs and wire
xload_p load_p outp vdd vss sg13g2_inv_1
xload_n load_n outn vdd vss sg13g2_inv_1
cwire_p outp vss 5f
cwire_n outn vss 5f

* integration node hold for .noise
* the hold source sits at the precharge level during the transients, so the 1 H
* inductors carry at most a few nA there. For .noise it is moved to the mid-integration
* level, and the input-referred noise does not depend on the node impedance they leave.
vhold hold 0 {vdd}
lhold_p hold xdut.integ_p 1
lhold_n hold xdut.integ_n 1

.csparam supply={vdd}
.csparam common_mode={vcm}

.control
save outp outn clkc nbias xdut.latch_p xdut.latch_n

* run cost
* each of the some 500 transients of a run starts from an operating point, whose direct
* Newton attempt always failed here before gmin stepping found it; noopiter goes to gmin
* stepping at once, with the same trip points. The searches step at most 30 ps: against
* 10 ps the trip points at codes 0 and 63 read 0.11% wide, against 0.06% at 20 ps. A search
* reads the latch at 6 ns at the latest, after its slowest decision: at ff mismatch sample 1
* a decision 1 mV beyond the trip takes 4.5 ns, and read at 4 ns the latch had not resolved
* and the search found a trip point more than 1 mV off. A search transient stops once either
* latch node passes 0.8 of the supply, where its sign is settled, so a fast decision does
* not run on to 6 ns (design notes, "Comparator bench cost"). The decision-time runs keep
* 20 ps and their whole 8 ns.
option noopiter
let half = supply/2
let tenth = supply/10
let settled = 0.8*supply
stop when v(xdut.latch_p) > $&settled
stop when v(xdut.latch_n) > $&settled

* trip point search
* a run decides once, and OUTP above OUTN at the end means INP won
let trips = vector(64)*0
let code = 32
let low = -0.1
let high = 0.1
let steps = 12
let cm = common_mode
let found = 0
let flag_low = 0
let flag_high = 0
let widened = 0

* code 32 over the full range
let bits = code
let level = floor(bits/32)*supply
alter vtrim5 dc = $&level
let level = (floor(bits/16) - 2*floor(bits/32))*supply
alter vtrim4 dc = $&level
let level = (floor(bits/8) - 2*floor(bits/16))*supply
alter vtrim3 dc = $&level
let level = (floor(bits/4) - 2*floor(bits/8))*supply
alter vtrim2 dc = $&level
let level = (floor(bits/2) - 2*floor(bits/4))*supply
alter vtrim1 dc = $&level
let level = (bits - 2*floor(bits/2))*supply
alter vtrim0 dc = $&level
let step = 0
while step < steps
  let middle = (low + high)/2
  let plus = middle/2
  let minus = -middle/2
  alter vdiff_p dc = $&plus
  alter vdiff_n dc = $&minus
  tran 30p 6n
  let result = v(xdut.latch_p)[length(time)-1] - v(xdut.latch_n)[length(time)-1]
  set outcome = $&result
  destroy all
  if $outcome > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let center = (low + high)/2
* NBIAS at the operating point, before the clock edge: after a decision it moves by up to
* 11 mV at ss_cold, so a reading at the end would depend on where the transient stopped
op
let bias_level = v(nbias)
set nbias_value = $&bias_level
destroy all
let nbias_mv = $nbias_value*1000

* codes 0 to 63 in order
* code 0 is searched below the centre, then each code from just under the previous
* trip point. A result pinned at the lower bound marks a falling step.
* the window of a code from 1 on is 6 mV from 1 mV under the previous trip point, 128 cells
* of 47 uV after its 7 halvings. Where a code of the same carry (the same count of trailing
* zeros) has been searched, its step predicts this one, and 4 halvings first search the 16
* cells around the prediction, which missed by at most 3 cells at tt and ss_hot. A cell found
* inside them is the cell that the 7 halvings of the whole window find, as both bisect the same
* grid; one found on their edge, short of the window's own ends, may lie beyond them, and the
* whole window is then searched again (widened_searches counts those). The trip points are the
* same in a third fewer transients (design notes, "Comparator search with a predicted step").
let class_step = vector(6)*0
let class_seen = vector(6)*0
let code = 0
while code < 64
  let narrow = 0
  if code = 0
    let low = center - 0.13
    let high = center - 0.02
    let steps = 12
  else
    let low = trips[code - 1] - 0.001
    let high = trips[code - 1] + 0.005
    let steps = 7
    let zeros = 0
    let rest = code
    while rest - 2*floor(rest/2) = 0
      let rest = rest/2
      let zeros = zeros + 1
    end
    if class_seen[zeros] > 0
      let cell = (high - low)/128
      let first = floor((trips[code - 1] + class_step[zeros] - low)/cell) - 8
      if first < 0
        let first = 0
      end
      if first > 112
        let first = 112
      end
      let narrow = 1
    end
  end
  let bound_low = low
  let bound_high = high
  if narrow = 1
    let low = bound_low + first*cell
    let high = bound_low + (first + 16)*cell
    let steps = 4
  end
  let bits = code
  let level = floor(bits/32)*supply
  alter vtrim5 dc = $&level
  let level = (floor(bits/16) - 2*floor(bits/32))*supply
  alter vtrim4 dc = $&level
  let level = (floor(bits/8) - 2*floor(bits/16))*supply
  alter vtrim3 dc = $&level
  let level = (floor(bits/4) - 2*floor(bits/8))*supply
  alter vtrim2 dc = $&level
  let level = (floor(bits/2) - 2*floor(bits/4))*supply
  alter vtrim1 dc = $&level
  let level = (bits - 2*floor(bits/2))*supply
  alter vtrim0 dc = $&level
  let searching = 1
  while searching > 0
    let step = 0
    while step < steps
      let middle = (low + high)/2
      let plus = middle/2
      let minus = -middle/2
      alter vdiff_p dc = $&plus
      alter vdiff_n dc = $&minus
      tran 30p 6n
      let result = v(xdut.latch_p)[length(time)-1] - v(xdut.latch_n)[length(time)-1]
      set outcome = $&result
      destroy all
      if $outcome > 0
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let searching = 0
    if narrow = 1
      let cell_found = floor((low - bound_low)/cell + 0.5)
      let edge_low = 0
      let edge_high = 0
      if cell_found = first
        if first > 0
          let edge_low = 1
        end
      end
      if cell_found = first + 15
        if first < 112
          let edge_high = 1
        end
      end
      if edge_low + edge_high > 0
        let low = bound_low
        let high = bound_high
        let steps = 7
        let narrow = 0
        let searching = 1
        let widened = widened + 1
      end
    end
  end
  let trips[$&code] = (low + high)/2
  if low - bound_low < 1e-4
    let flag_low = 1
  end
  if bound_high - high < 1e-4
    let flag_high = 1
  end
  if code > 0
    let class_step[$&zeros] = trips[code] - trips[code - 1]
    let class_seen[$&zeros] = 1
  end
  let code = code + 1
end

* half step at codes 31 and 32
* a fine search at each, with HALF low at both codes and high at code 32
let fine = vector(3)*0
let index = 0
while index < 3
  if index = 0
    let bits = 31
  else
    let bits = 32
  end
  let level = floor(bits/32)*supply
  alter vtrim5 dc = $&level
  let level = (floor(bits/16) - 2*floor(bits/32))*supply
  alter vtrim4 dc = $&level
  let level = (floor(bits/8) - 2*floor(bits/16))*supply
  alter vtrim3 dc = $&level
  let level = (floor(bits/4) - 2*floor(bits/8))*supply
  alter vtrim2 dc = $&level
  let level = (floor(bits/2) - 2*floor(bits/4))*supply
  alter vtrim1 dc = $&level
  let level = (bits - 2*floor(bits/2))*supply
  alter vtrim0 dc = $&level
  if index = 2
    alter vhalf dc = $&supply
  end
  let low = trips[bits] - 0.002
  let high = trips[bits] + 0.003
  let step = 0
  while step < 9
    let middle = (low + high)/2
    let plus = middle/2
    let minus = -middle/2
    alter vdiff_p dc = $&plus
    alter vdiff_n dc = $&minus
    tran 30p 6n
    let result = v(xdut.latch_p)[length(time)-1] - v(xdut.latch_n)[length(time)-1]
    set outcome = $&result
    destroy all
    if $outcome > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let fine[$&index] = (low + high)/2
  let index = index + 1
end
alter vhalf dc = 0
let offset_fine_mv = fine[1]*1000
let offset_half_mv = fine[2]*1000
let half_step_mv = (fine[2] - fine[1])*1000
let step_32_mv = (fine[1] - fine[0])*1000
let half_ratio = half_step_mv/step_32_mv

* trim figures
let offset_mv = trips[32]*1000
let trim_low_mv = (trips[0] - trips[32])*1000
let trim_high_mv = (trips[63] - trips[32])*1000
let trim_step_max_mv = 0
let trim_step_max_code = 0
let trim_monotonic = 1
let code = 1
while code < 64
  let difference = (trips[code] - trips[code - 1])*1000
  if abs(difference) > trim_step_max_mv
    let trim_step_max_mv = abs(difference)
    let trim_step_max_code = code
  end
  if difference <= 0
    let trim_monotonic = 0
  end
  let code = code + 1
end
if flag_low = 1
  let trim_monotonic = 0
end
if flag_high = 1
  let trim_step_max_mv = 5
end

* decision time
* 1 mV either side of the trip point at code 32, found again at each common mode
let bits = 32
let level = supply
alter vtrim5 dc = $&level
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let t_dec_ns = 0
let t_int_ns = 0
foreach level_cm 0.475 0.525
  * delete all clears the save list with the stops, so both are set again
  delete all
  save outp outn clkc nbias xdut.latch_p xdut.latch_n
  stop when v(xdut.latch_p) > $&settled
  stop when v(xdut.latch_n) > $&settled
  alter vcommon dc = $level_cm
  let low = trips[32] - 0.02
  let high = trips[32] + 0.02
  let step = 0
  while step < 10
    let middle = (low + high)/2
    let plus = middle/2
    let minus = -middle/2
    alter vdiff_p dc = $&plus
    alter vdiff_n dc = $&minus
    tran 30p 6n
    let result = v(xdut.latch_p)[length(time)-1] - v(xdut.latch_n)[length(time)-1]
    set outcome = $&result
    destroy all
    if $outcome > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip_cm = (low + high)/2

  let plus = (trip_cm + 0.001)/2
  let minus = -plus
  alter vdiff_p dc = $&plus
  alter vdiff_n dc = $&minus
  * 8 ns with no stop, so a slow decision is measured; a measure that fails leaves 1 s in
  * its place, because ngspice keeps the last value of a variable whose new measure failed
  delete all
  save outp outn clkc nbias xdut.latch_p xdut.latch_n
  tran 20p 8n
  meas tran delay_p trig v(clkc) val=$&half rise=1 targ v(outp) val=$&half rise=1
  meas tran integrate_p trig v(clkc) val=$&half rise=1 targ v(xdut.latch_p) val=$&tenth rise=1
  set delay_value = 1
  set integrate_value = 1
  set delay_value = $&delay_p
  set integrate_value = $&integrate_p
  destroy all
  if $delay_value*1e9 > t_dec_ns
    let t_dec_ns = $delay_value*1e9
  end
  if $integrate_value*1e9 > t_int_ns
    let t_int_ns = $integrate_value*1e9
  end

  let plus = (trip_cm - 0.001)/2
  let minus = -plus
  alter vdiff_p dc = $&plus
  alter vdiff_n dc = $&minus
  tran 20p 8n
  meas tran delay_n trig v(clkc) val=$&half rise=1 targ v(outn) val=$&half rise=1
  set delay_value = 1
  set delay_value = $&delay_n
  destroy all
  if $delay_value*1e9 > t_dec_ns
    let t_dec_ns = $delay_value*1e9
  end
end

* energy of one decision
* a whole clock period, evaluation and precharge, 10 mV beyond the trip point at code 32
alter vcommon dc = $&common_mode
let plus = (trips[32] + 0.01)/2
let minus = -plus
alter vdiff_p dc = $&plus
alter vdiff_n dc = $&minus
delete all
save i(vsense_dut)
tran 20p 20n
meas tran decision_charge integ i(vsense_dut) from=0 to=20n
set charge_value = $&decision_charge
destroy all
let e_decision_fj = $charge_value*supply*1e15

* noise estimate
* the first stage is held in evaluation with both integration nodes 0.25 V below the
* supply, and the input-referred noise is integrated from 100 kHz to 1/(2 t_int)
alter vcommon dc = $&common_mode
alter vdiff_p dc = 0
alter vdiff_n dc = 0
alter rtop_p = 1
alter rtop_n = 1
alter vclock dc = $&supply
let level = supply - 0.25
alter vhold dc = $&level
let bandwidth = 1/(2*t_int_ns*1e-9)
save all
noise v(xdut.integ_p, xdut.integ_n) vdiff_p dec 20 1e5 $&bandwidth
setplot noise2
set noise_value = $&inoise_total
setplot const
let noise_est_uv = $noise_value*1e6

let offset_trim0_mv = trips[0]*1000
let offset_trim63_mv = trips[63]*1000
echo "offset_mv = $&offset_mv"
echo "offset_trim0_mv = $&offset_trim0_mv"
echo "offset_trim63_mv = $&offset_trim63_mv"
echo "nbias_mv = $&nbias_mv"
echo "offset_fine_mv = $&offset_fine_mv"
echo "offset_half_mv = $&offset_half_mv"
echo "half_step_mv = $&half_step_mv"
echo "step_32_mv = $&step_32_mv"
echo "half_ratio = $&half_ratio"
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_monotonic = $&trim_monotonic"
echo "trim_step_max_code = $&trim_step_max_code"
echo "t_dec_ns = $&t_dec_ns"
echo "t_int_ns = $&t_int_ns"
echo "noise_est_uv = $&noise_est_uv"
echo "e_decision_fj = $&e_decision_fj"
echo "widened_searches = $&widened"

* trip points of codes 0 to 63 in volts, one line for the datasheet's plot
echo $&trips > trips.txt
.endc

.end
