* cells for the tests of wancal.blocks: an array unit that already sets the kit's mismatch switch
.subckt wancal_array TOP P8 N8 M8 RUN VREFP VCM VREFN VDD VSS
X0 TOP bl8 cap_cmim l=1.15u w=1.15u mm_ok=1
.ends wancal_array
