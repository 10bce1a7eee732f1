* stack.spice  series stack and cascode for the headroom selection test
.subckt core VDD VSS VREF RUN T0
XMS1 copy gate s1 VSS sg13_lv_nmos w=5u l=1u
XMS2 s1 gate s2 VSS sg13_lv_nmos w=5u l=1u
XMS3 s2 gate vr VSS sg13_lv_nmos w=5u l=1u
XM1 x pb VDD VDD sg13_lv_pmos w=10u l=2u
XM2 pc pc x x sg13_lv_pmos w=10u l=0.5u
XMN pc gate vr VSS sg13_lv_nmos w=40u l=1u
.ends core
.subckt wentrim VDD VSS VREF EN T0 CLK
XCORE VDD VSS VREF EN T0 core
.ends wentrim
