* extraction with rails, couplings, fingers and dummies
.subckt core VDD VSS IA PB PC
X1 PB PC VDD VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X2 VDD PC PB VDD sg13_lv_pmos ad=3p pd=4u as=1p ps=2u w=5u l=1u pre_layout=0
X3 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=1u pre_layout=0
X4 PB PB VSS rppd l=10u w=2u b=0
X5 PB PC VSS rppd l=10u w=2u b=0
Cw0 PB PC 2e-15
Cw1 PB PC 5e-17
Cw2 IA PB 1e-17
Cw3 PB VSS 3e-15
Cw4 VDD PB 1e-15
Cw5 VDD VSS 9e-15
Cw6 PC VSS 1e-16
.ends core
