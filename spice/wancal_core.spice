.subckt wancal_core INP INN VREFP VCM VREFN IBIAS CLK EN CAL READYL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE READY STROBE CMPQ RSTN VDDL VDD VSS

* bias and power-down
xbias IBIAS EN PD NBIAS VDD VSS wancal_bias

* logic supply, its reset and RUN
xpower EN PD VDDL RSTN RUN VDD VSS wancal_power

* sampling
xbootp INP TOPP CKS PD VDD VSS wancal_bootstrap
xbootn INN TOPN CKS PD VDD VSS wancal_bootstrap

* arrays
* the final drivers in the arrays hold every switch off while RUN is low
xcdac TOPP TOPN UP8 DN8 CM8 UP7 DN7 CM7 UP6 DN6 CM6 UP5 DN5 CM5 UP4 DN4 CM4 UP3 DN3 CM3 UP2 DN2 CM2 UP1 DN1 CM1 UP0 DN0 CM0 CALSH RUN VREFP VCM VREFN VDD VSS wancal_cdac

* comparator and loop delay
xcmp TOPP TOPN CLKC OUTP OUTN ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 HALF NBIAS PD VDD VSS wancal_comparator
xdly DLYIN DLYOUT NBIAS PD VDD VSS wancal_delay

* logic on VDDL, with the gates that RUN forces on VDD
xsar CLK RSTN RUN CAL READYL OUTP OUTN DLYOUT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLKC DLYIN CKS CALSH UP8 DN8 CM8 UP7 DN7 CM7 UP6 DN6 CM6 UP5 DN5 CM5 UP4 DN4 CM4 UP3 DN3 CM3 UP2 DN2 CM2 UP1 DN1 CM1 UP0 DN0 CM0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE READY HALF ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 STROBE CMPQ VDDL VDD VSS wancal_sar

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
