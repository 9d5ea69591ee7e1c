wancal_cdac: MSB settling, top-plate parasitic and DAC steps
.include ../spice/wancal_cdac.spice

* supplies
vsupply vddx 0 {vdd}
rvdd vddx vddl 0.5
lvdd vddl vdd 1n
vground vssx 0 0
rvss vssx vssl 0.5
lvss vssl vss 1n

* references through the bench source, with the core decoupling as kit mim
vrefsrc refx 0 {vref}
rref refx refl 10
lref refl vrefp 1.5n
crefpad vrefp 0 1p
xrefdecap vrefp vss cap_cmim w=115u l=115u
vcmsrc cmx 0 {vcm}
rcm cmx cml 10
lcm cml vcm 1.5n
ccmpad vcm 0 1p
xcmdecap vcm vss cap_cmim w=81u l=81u
vrefnsrc refnx 0 0
rrefn refnx refnl 0.5
lrefn refnl vrefn 1n

* gate drives from kit buffers: groups 7 to 1 together, groups 8 and 0 on their own.
* break-before-make: CM falls 0.3 ns before UP rises.
.param tcal=20n t8=30n t0=60n trest=80n gap=0.3n
vcal calin 0 pwl(0 {vdd} {tcal} {vdd} {tcal+0.1n} 0)
vcm8 cm8in 0 pwl(0 {vdd} {t8} {vdd} {t8+0.1n} 0)
vup8 up8in 0 pwl(0 0 {t8+gap} 0 {t8+gap+0.1n} {vdd})
vcm0 cm0in 0 pwl(0 {vdd} {t0} {vdd} {t0+0.1n} 0)
vup0 up0in 0 pwl(0 0 {t0+gap} 0 {t0+gap+0.1n} {vdd})
vcmr cmrin 0 pwl(0 {vdd} {trest} {vdd} {trest+0.1n} 0)
vupr uprin 0 pwl(0 0 {trest+gap} 0 {trest+gap+0.1n} {vdd})
vlow lowin 0 0

* commands from kit buffers as the SAR logic drives them: groups 7 to 1 together,
* groups 8 and 0 on their own. break-before-make: CM falls 0.3 ns before UP rises.
vrun run 0 {vdd}
xbcal calsh calin vdd vss sg13g2_buf_2
xbcm8 cm8 cm8in vdd vss sg13g2_buf_2
xbup8 up8 up8in vdd vss sg13g2_buf_2
xbcm0 cm0 cm0in vdd vss sg13g2_buf_1
xbup0 up0 up0in vdd vss sg13g2_buf_1
xbcmr cmr cmrin vdd vss sg13g2_buf_2
xbupr upr uprin vdd vss sg13g2_buf_2
xbdn dn lowin vdd vss sg13g2_buf_1

xdac topp topn
+ up8 dn cm8
+ upr dn cmr
+ upr dn cmr
+ upr dn cmr
+ upr dn cmr
+ upr dn cmr
+ upr dn cmr
+ upr dn cmr
+ up0 dn cm0
+ calsh run vrefp vcm vrefn vdd vss wancal_cdac

* next stage: sampling switches held off, and an estimate of the comparator input gates
vpd pd 0 0
vcks cks 0 0
vinp inpx 0 {vcm}
rinp inpx inp 1k
cinpad inp 0 1p
xbootp inp topp cks pd vdd vss wancal_bootstrap
vinn innx 0 {vcm}
rinn innx inn 1k
cinnpad inn 0 1p
xbootn inn topn cks pd vdd vss wancal_bootstrap
ccompp topp vss 5f
ccompn topn vss 5f

"* one unit capacitor ramped at 10 mV/ns, so that its current gives the unit capacitance
vunit unitx 0 pwl(0 0 110n 1.1)
xunit unitx vss cap_cmim w=1.15u l=1.15u

.tran 10p 110n

.control
run
let lsb = 1.0/512
let diff = v(topp)-v(topn)
meas tran t_drive when v(xdac.xarrayp.gp8)=0.5 fall=1
meas tran diff_start find diff at=28n
meas tran diff_final find diff at=58n
let window = (time gt t_drive) * (time lt 58n)
let settle_error = abs(diff-diff_final)*window
meas tran t_last when settle_error=0.49m cross=last
let t_settle_msb_ns = 1e9*(t_last-t_drive)
print t_settle_msb_ns

meas tran diff_group0 find diff at=78n
let step8_lsb = (diff_final-diff_start)/lsb
let step0_lsb = (diff_group0-diff_final)/lsb
print step8_lsb step0_lsb

* every group switched: the top plate moves by (VREFP-VCM) x 511 units / (512 units + Cp)
meas tran topp_start find v(topp) at=28n
meas tran topn_start find v(topn) at=28n
meas tran topp_end find v(topp) at=108n
meas tran topn_end find v(topn) at=108n
meas tran refp_end find v(vrefp) at=108n
meas tran refn_end find v(vrefn) at=108n
meas tran cm_end find v(vcm) at=108n
let ratio_p = (refp_end-cm_end)*511/512/(topp_end-topp_start)
let ratio_n = (refn_end-cm_end)*511/512/(topn_end-topn_start)
let cp_ratio_pct = 50*(ratio_p+ratio_n)-100
print cp_ratio_pct
meas tran i_unit avg i(vunit) from=20n to=100n
let c_array_ff = 512*abs(i_unit)/1e7*1e15
let cp_ff = c_array_ff*cp_ratio_pct/100
print c_array_ff cp_ff
.endc
.end
