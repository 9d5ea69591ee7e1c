.subckt wancal_cdac TOPP TOPN UP8 DN8 CM8 UP7 DN7 CM7 UP6 DN6 CM6 UP5 DN5 CM5 UP4 DN4 CM4 UP3 DN3 CM3 UP2 DN2 CM2 UP1 DN1 CM1 UP0 DN0 CM0 CALSH RUN VREFP VCM VREFN VDD VSS

* arrays
* the n side takes the opposite reference for the same command, so the top-plate
* common mode stays where the input left it
xarrayp TOPP UP8 DN8 CM8 UP7 DN7 CM7 UP6 DN6 CM6 UP5 DN5 CM5 UP4 DN4 CM4 UP3 DN3 CM3 UP2 DN2 CM2 UP1 DN1 CM1 UP0 DN0 CM0 RUN VREFP VCM VREFN VDD VSS wancal_array
xarrayn TOPN DN8 UP8 CM8 DN7 UP7 CM7 DN6 UP6 CM6 DN5 UP5 CM5 DN4 UP4 CM4 DN3 UP3 CM3 DN2 UP2 CM2 DN1 UP1 CM1 DN0 UP0 CM0 RUN VREFP VCM VREFN VDD VSS wancal_array

* calibration short of both top plates to VCM, off while RUN is low. its NAND and inverter
* are written out here, because an extracted wancal_array carries no gate subcircuits
xcalsh_na calsh_b CALSH calsh_stack VSS sg13_lv_nmos w=1u l=0.13u
xcalsh_nb calsh_stack RUN VSS VSS sg13_lv_nmos w=1u l=0.13u
xcalsh_pa calsh_b CALSH VDD VDD sg13_lv_pmos w=1u l=0.13u
xcalsh_pb calsh_b RUN VDD VDD sg13_lv_pmos w=1u l=0.13u
xcalsh_n calsh_on calsh_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcalsh_p calsh_on calsh_b VDD VDD sg13_lv_pmos w=1u l=0.13u
xcalshn_p TOPP calsh_on VCM VSS sg13_lv_nmos w=3u l=0.13u
xcalshp_p TOPP calsh_b VCM VDD sg13_lv_pmos w=2u l=0.13u
xcalshn_n TOPN calsh_on VCM VSS sg13_lv_nmos w=3u l=0.13u
xcalshp_n TOPN calsh_b VCM VDD sg13_lv_pmos w=2u l=0.13u
.ends wancal_cdac
