* supplies and references, each through its bond wire
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd_wire 0.5
lvdd vdd_wire vdd 1n
vvss vss_source 0 0
rvss vss_source vss_wire 0.5
lvss vss_wire vss 1n
vvrefp vrefp_source 0 {vref}
rvrefp vrefp_source vrefp_wire 10
lvrefp vrefp_wire vrefp 1.5n
cvrefp vrefp 0 1p
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm_wire 10
lvcm vcm_wire vcm 1.5n
cvcm vcm 0 1p
vvrefn vrefn_source 0 0
rvrefn vrefn_source vrefn_wire 0.5
lvrefn vrefn_wire vrefn 1n

* bias current
iibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p

* inputs
rinp inp_source inp 1k
cinp inp 0 1p
rinn inn_source inn 1k
cinn inn 0 1p

* clock and enable
rclk clk_source clk 50
ren en_source en 50

* outputs
cd9 d9 0 20f
cd8 d8 0 20f
cd7 d7 0 20f
cd6 d6 0 20f
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdone done 0 20f
cready ready 0 20f

xdut inp inn vrefp vcm vrefn ibias clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done ready vdd vss wancal
