* wancal_array, extracted by Magic
C0 bl7 bl6 9f
.subckt wancal_array TOP P8 N8 M8 RUN VREFP VCM VREFN VDD VSS
X0 TOP bl8 cap_cmim w=1.15u l=1.15u
Cw0 bl8 VSS 60e-15
Cw1 VCM bl8 40f
Cw2 bl7 bl8 30e-15
Cw3 bl8 bl7 20e-15
Cw4 bl8 TOP 25e-15
Cw5 VSS VDD 70e-15
Cw6 bl8 gp8 0.5e-15
.ends wancal_array
