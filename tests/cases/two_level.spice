* two_level.spice  small hierarchy for the netlist reader tests
.subckt amp VDD VSS INP OUT RUN
XM1 OUT INP VSS VSS sg13_lv_nmos w=1u l=1u ; analog
XM2 OUT OUT VDD VDD sg13_lv_pmos
+ w=2u l=1u
XMOFF OUT RUN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends amp
.subckt core VDD VSS VREF RUN T0
XAMP VDD VSS VREF gate RUN amp
XMN VDD gate vr VSS sg13_lv_nmos w=4u l=1u
XSW vr T0 VSS VSS sg13_lv_nmos w=4u l=0.13u
XR1 vr VSS VSS rppd w=2u l=11u
.ends core
.subckt wentrim VDD VSS VREF EN T0 CLK
XCORE VDD VSS VREF EN T0 core
XINV CLK EN VDD VSS sg13_lv_nmos w=1u l=0.13u
.ends wentrim
