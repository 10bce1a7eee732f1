* drawn_stray.spice  flat core with a device that the schematic lacks
.subckt core VDD VSS VREF RUN T0
X0 gate VREF VSS VSS sg13_lv_nmos w=1u l=1u
X1 VDD gate vr VDD sg13_lv_pmos w=2u l=1u
.ends core
.subckt wentrim VDD VSS VREF EN T0 CLK
XCORE VDD VSS VREF EN T0 core
.ends wentrim
