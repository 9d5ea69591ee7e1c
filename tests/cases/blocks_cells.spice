* cells for the tests of wancal.blocks: three array units, a dummy on VSS and a boost capacitor outside the array
.subckt wancal_array TOP P8 N8 M8 RUN VREFP VCM VREFN VDD VSS
X0 TOP bl8 cap_cmim l=1.15u w=1.15u
X1 VSS VSS cap_cmim l=1.15u w=1.15u
X2 gnb8 RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
x3 TOP bl8 cap_cmim w=1.15u l=1.15u
Cw0 TOP bl8 1.2e-15
.ends wancal_array

.subckt wancal_bootstrap VIN VOUT CKS PD VDD VSS
xboost ct cb cap_cmim w=12u l=12u
.ends wancal_bootstrap
