* extraction with rails, large and small couplings
.subckt core VDD VSS IA PB PC
M1 PB PC VDD VDD sg13_lv_pmos w=1u l=1u
Cw0 PB PC 2e-15
Cw1 PB PC 5e-17
Cw2 IA PB 1e-17
Cw3 PB VSS 3e-15
Cw4 VDD PB 1e-15
Cw5 VDD VSS 9e-15
Cw6 PC VSS 1e-16
.ends core
