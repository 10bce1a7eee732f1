* drawn.spice  flat core as Magic gives it, for the schematic two_level.spice
.subckt core VDD VSS VREF RUN T0
X0 gate VREF VSS VSS sg13_lv_nmos w=1u l=1u
X1 VSS VREF gate VSS sg13_lv_nmos w=1u l=1u
X2 VDD gate gate VDD sg13_lv_pmos w=2u l=1u
X3 gate RUN VSS VSS sg13_lv_nmos w=1u l=0.13u
X4 vr gate VDD VSS sg13_lv_nmos w=4u l=1u
X5 vr T0 VSS VSS sg13_lv_nmos w=4u l=0.13u
X6 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u
X7 vr VSS VSS rppd w=2u l=11u
.ends core
.subckt wentrim VDD VSS VREF EN T0 CLK
XCORE VDD VSS VREF EN T0 core
.ends wentrim
