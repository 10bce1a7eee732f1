* ======================================================================
* wentrim.spice  4 MHz trimmed RC oscillator, top level
* ======================================================================

.subckt wentrim VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK

XCORE  VDD VSS VREF IA IB BG RUN RUNB PB PC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 vtoi
XRAMP  VSS IA IB RSTA RSTB ramp
XCMPA  VDD VSS IA VREF CAH PB RUN RUNB comp
XCMPB  VDD VSS IB VREF CBH PB RUN RUNB comp
XLAT   VDD VSS EN BG CAH CBH RSTA RSTB CLK RUN RUNB latch

* reference decoupling
XCDEC  VREF VSS cap_cmim w=36.5u l=36.5u                                        ; 2 pF, absorbs comparator kickback

* wiring
XWIA   IA   VSS cparasitic c=40f
XWIB   IB   VSS cparasitic c=40f
XWREF  VREF VSS cparasitic c=60f
XWPB   PB   VSS cparasitic c=80f
XWCAH  CAH  VSS cparasitic c=10f
XWCBH  CBH  VSS cparasitic c=10f
XWRSA  RSTA VSS cparasitic c=15f
XWRSB  RSTB VSS cparasitic c=15f
XWRUN  RUN  VSS cparasitic c=30f
XWRUNB RUNB VSS cparasitic c=30f
XWBG   BG   VSS cparasitic c=10f
.ends wentrim
