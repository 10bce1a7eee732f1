* ======================================================================
* vtoi.spice  V-to-I core: OTA, V-to-I device, mirror, trim resistor
* ======================================================================

.subckt vtoi VDD VSS VREF IA IB BG RUN RUNB PB PC T0 T1 T2 T3 T4 T5 T6
XOTA  VDD VSS VREF VR VR BGN PB PC RUN RUNB ota
XMIR  VDD VSS PB PC IA IB BGN BG RUN RUNB mirror
XDAC  VR VSS VDD T0 T1 T2 T3 T4 T5 T6 rdac
.ends vtoi
