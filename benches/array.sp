wancal_array: group weights and top-plate parasitic of the drawn array

* supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp vrefp 0 {vref}
vcmsrc vcm 0 {vcm}
vrefn vrefn 0 0
vrun run 0 {vdd}

* group k steps from VCM to VREFP at t(k) and back 40 ns later, groups 8 to 0 in turn 80 ns
* apart, then all groups together at 730 ns. The wait lets the bit lines that a step kicks
* through their coupling settle again at ss_cold. CM falls 0.3 ns before UP rises.
.param tall=730n
.param t8=10n
.param t7=90n
.param t6=170n
.param t5=250n
.param t4=330n
.param t3=410n
.param t2=490n
.param t1=570n
.param t0=650n

vm8 m8 0 pwl(0 {vdd} {t8} {vdd} {t8+0.1n} 0 {t8+40.3n} 0 {t8+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp8 p8 0 pwl(0 0 {t8+0.3n} 0 {t8+0.4n} {vdd} {t8+40n} {vdd} {t8+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn8 n8 0 0
vm7 m7 0 pwl(0 {vdd} {t7} {vdd} {t7+0.1n} 0 {t7+40.3n} 0 {t7+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp7 p7 0 pwl(0 0 {t7+0.3n} 0 {t7+0.4n} {vdd} {t7+40n} {vdd} {t7+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn7 n7 0 0
vm6 m6 0 pwl(0 {vdd} {t6} {vdd} {t6+0.1n} 0 {t6+40.3n} 0 {t6+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp6 p6 0 pwl(0 0 {t6+0.3n} 0 {t6+0.4n} {vdd} {t6+40n} {vdd} {t6+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn6 n6 0 0
vm5 m5 0 pwl(0 {vdd} {t5} {vdd} {t5+0.1n} 0 {t5+40.3n} 0 {t5+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp5 p5 0 pwl(0 0 {t5+0.3n} 0 {t5+0.4n} {vdd} {t5+40n} {vdd} {t5+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn5 n5 0 0
vm4 m4 0 pwl(0 {vdd} {t4} {vdd} {t4+0.1n} 0 {t4+40.3n} 0 {t4+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp4 p4 0 pwl(0 0 {t4+0.3n} 0 {t4+0.4n} {vdd} {t4+40n} {vdd} {t4+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn4 n4 0 0
vm3 m3 0 pwl(0 {vdd} {t3} {vdd} {t3+0.1n} 0 {t3+40.3n} 0 {t3+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp3 p3 0 pwl(0 0 {t3+0.3n} 0 {t3+0.4n} {vdd} {t3+40n} {vdd} {t3+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn3 n3 0 0
vm2 m2 0 pwl(0 {vdd} {t2} {vdd} {t2+0.1n} 0 {t2+40.3n} 0 {t2+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp2 p2 0 pwl(0 0 {t2+0.3n} 0 {t2+0.4n} {vdd} {t2+40n} {vdd} {t2+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn2 n2 0 0
vm1 m1 0 pwl(0 {vdd} {t1} {vdd} {t1+0.1n} 0 {t1+40.3n} 0 {t1+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp1 p1 0 pwl(0 0 {t1+0.3n} 0 {t1+0.4n} {vdd} {t1+40n} {vdd} {t1+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn1 n1 0 0
vm0 m0 0 pwl(0 {vdd} {t0} {vdd} {t0+0.1n} 0 {t0+40.3n} 0 {t0+40.4n} {vdd} {tall} {vdd} {tall+0.1n} 0)
vp0 p0 0 pwl(0 0 {t0+0.3n} 0 {t0+0.4n} {vdd} {t0+40n} {vdd} {t0+40.1n} 0 {tall+0.3n} 0 {tall+0.4n} {vdd})
vn0 n0 0 0

* the top plate floats, held near VCM by 1 G (a time constant of about 1 ms)
rtop top vcm 1e9
xarray top p8 n8 m8 p7 n7 m7 p6 n6 m6 p5 n5 m5 p4 n4 m4 p3 n3 m3 p2 n2 m2 p1 n1 m1 p0 n0 m0 run vrefp vcm vrefn vdd vss wancal_array

* a second copy with its top plate ramped by 0.1 V over 770 ns and every bit line at VCM, for the
* absolute capacitance on the top plate
vramp ramp 0 pwl(0 {vcm} 20n {vcm} 790n {vcm+0.1})
vhigh high 0 {vdd}
vlow low 0 0
xabsolute ramp low low high low low high low low high low low high low low high low low high low low high low low high low low high run vrefp vcm vrefn vdd vss wancal_array

* largest step 200 ps: the edges take their own short steps, and the settled plates between
* them need none. At tt it gave weight_error 0.1099 LSB against 0.1080 with 20 ps, and Cp 2.0124%
* against 2.0122%, in 47 s against 258 s (design notes, "Cost of the whole-converter runs")
.tran 20p 770n 0 200p

.control
run
let swing = v(vrefp)-v(vcm)
meas tran before8 find v(top) at=9.5n
meas tran after8 find v(top) at=49.5n
meas tran before7 find v(top) at=89.5n
meas tran after7 find v(top) at=129.5n
meas tran before6 find v(top) at=169.5n
meas tran after6 find v(top) at=209.5n
meas tran before5 find v(top) at=249.5n
meas tran after5 find v(top) at=289.5n
meas tran before4 find v(top) at=329.5n
meas tran after4 find v(top) at=369.5n
meas tran before3 find v(top) at=409.5n
meas tran after3 find v(top) at=449.5n
meas tran before2 find v(top) at=489.5n
meas tran after2 find v(top) at=529.5n
meas tran before1 find v(top) at=569.5n
meas tran after1 find v(top) at=609.5n
meas tran before0 find v(top) at=649.5n
meas tran after0 find v(top) at=689.5n
meas tran before_all find v(top) at=729.5n
meas tran after_all find v(top) at=769.5n
meas tran swing_end find swing at=769.5n
let total = 0
let step8 = after8-before8
let total = total+step8
let step7 = after7-before7
let total = total+step7
let step6 = after6-before6
let total = total+step6
let step5 = after5-before5
let total = total+step5
let step4 = after4-before4
let total = total+step4
let step3 = after3-before3
let total = total+step3
let step2 = after2-before2
let total = total+step2
let step1 = after1-before1
let total = total+step1
let step0 = after0-before0
let total = total+step0

* weights in mean units of the 511 switched units
let errors = vector(9)
let weight8 = 511*step8/total
let errors[8] = abs(weight8-256)
let weight7 = 511*step7/total
let errors[7] = abs(weight7-128)
let weight6 = 511*step6/total
let errors[6] = abs(weight6-64)
let weight5 = 511*step5/total
let errors[5] = abs(weight5-32)
let weight4 = 511*step4/total
let errors[4] = abs(weight4-16)
let weight3 = 511*step3/total
let errors[3] = abs(weight3-8)
let weight2 = 511*step2/total
let errors[2] = abs(weight2-4)
let weight1 = 511*step1/total
let errors[1] = abs(weight1-2)
let weight0 = 511*step0/total
let errors[0] = abs(weight0-1)
let weight_err_max_lsb = vecmax(errors)
print weight8 weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0
print weight_err_max_lsb

* parasitic: the whole array (512 mean units) against all that loads the top plate
let c_switched_share = (after_all-before_all)/swing_end
meas tran i_ramp avg i(vramp) from=40n to=760n
let c_top_ff = abs(i_ramp)/1.299e+05*1e15
let c_array_ff = c_top_ff*c_switched_share*512/511
let cp_ff = c_top_ff-c_array_ff
let cp_ratio_pct = 100*cp_ff/c_array_ff
let unit_ff = c_array_ff/512
print c_array_ff unit_ff cp_ff cp_ratio_pct
.endc
.end
