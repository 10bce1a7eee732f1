* bad_ports.spice  an instance with one node missing
.subckt core A B C
XM1 A B C C sg13_lv_nmos w=1u l=1u
.ends core
.subckt wentrim VDD VSS
XCORE VDD VSS core
.ends wentrim
