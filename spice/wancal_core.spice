.subckt wancal_core INP INN VREFP VCM VREFN IBIAS CLK EN CAL READY TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE STROBE CMPQ VDD VSS

* bias and power-down
xbias IBIAS EN PD NBIAS VDD VSS wancal_bias

* sampling
xbootp INP TOPP CKS PD VDD VSS wancal_bootstrap
xbootn INN TOPN CKS PD VDD VSS wancal_bootstrap

* arrays
* the final drivers in the arrays hold every switch off while RUN is low
xrun RUN PD VDD VSS sg13g2_inv_1
xcdac TOPP TOPN UP8 DN8 CM8 UP7 DN7 CM7 UP6 DN6 CM6 UP5 DN5 CM5 UP4 DN4 CM4 UP3 DN3 CM3 UP2 DN2 CM2 UP1 DN1 CM1 UP0 DN0 CM0 CALSH RUN VREFP VCM VREFN VDD VSS wancal_cdac

* comparator and loop delay
xhalf HALF CAL VDD VSS sg13g2_inv_1
xcmp TOPP TOPN CLKC OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF NBIAS PD VDD VSS wancal_comparator
xdly DLYIN DLYOUT NBIAS PD VDD VSS wancal_delay

* logic
xsar CLK EN CAL READY OUTP OUTN CLKC DLYIN DLYOUT CKS CALSH CALSHB UP8 UPB8 DN8 DNB8 CM8 CMB8 UP7 UPB7 DN7 DNB7 CM7 CMB7 UP6 UPB6 DN6 DNB6 CM6 CMB6 UP5 UPB5 DN5 DNB5 CM5 CMB5 UP4 UPB4 DN4 DNB4 CM4 CMB4 UP3 UPB3 DN3 DNB3 CM3 CMB3 UP2 UPB2 DN2 DNB2 CM2 CMB2 UP1 UPB1 DN1 DNB1 CM1 CMB1 UP0 UPB0 DN0 DNB0 CM0 CMB0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE STROBE CMPQ VDD VSS wancal_sar

* reference decoupling, 4 x 5 pf across the reference and 2 x 5 pf on vcm.
* vrefp is decoupled to vrefn, not to vss, so the charge that the arrays draw
* returns through the reference pins and both bond wires see a damped loop
xdecp1 VREFP VREFN cap_cmim w=57.7u l=57.7u
xdecp2 VREFP VREFN cap_cmim w=57.7u l=57.7u
xdecp3 VREFP VREFN cap_cmim w=57.7u l=57.7u
xdecp4 VREFP VREFN cap_cmim w=57.7u l=57.7u
xdecm1 VCM VSS cap_cmim w=57.7u l=57.7u
xdecm2 VCM VSS cap_cmim w=57.7u l=57.7u

* supply decoupling, 2 x 5 pf of mim, each behind about 22 ohm of silicided poly.
* a thin-oxide gate decap leaks about 3 uA at ff and 85 c, above the power-down limit,
* and the series resistance damps the ring of the 2 nh of supply bond wires
xdecs1 VDD vdd_decap1 cap_cmim w=57.7u l=57.7u
xdecs2 VDD vdd_decap2 cap_cmim w=57.7u l=57.7u
xdamp1 vdd_decap1 VSS VSS rsil w=2u l=5u
xdamp2 vdd_decap2 VSS VSS rsil w=2u l=5u
.ends wancal_core
