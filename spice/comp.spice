* ======================================================================
* comp.spice  three-stage ramp comparator
* ======================================================================

* The first stage sets the noise, the matching and most of the delay.
* Its loads take their gates from the midpoint of the two gain
* resistors, so they carry the common mode only and the resistors,
* which carry no bias current, set the differential gain.
*
* XM2 is 1.309 times the width of XM1, so the pair balances about
* 9 mV (n UT ln 1.309) below INM and the output anticipates the lag of
* the three stages. The offset does not depend on the gain behind it
* and only grows with absolute temperature, so the delay holds across
* corners.
*
* The third stage copies the second stage's diode and trips a fixed
* current step before its balance. The step is kept small because,
* referred to the input, it scales with (n UT)^3 over the two gain
* resistors, and a large step fired ahead of the crossing at ff, 125 C.
*
* Operating points at tt, 27 C
*   input pair    3.7 uA each, gm/ID 24, 0.45 mV pair sigma
*   loads         3.7 uA each, gm/ID 9, 0.18 mV at the input
*   first stage   gain 5.2 (3.6 at ff, 125 C)
*   second stage  2.6 uA tail, gain 1.7, 0.37 mV at the input
*   third stage   0.84 uA, trips about 15 mV below INM in a slow sweep

.subckt comp VDD VSS INP INM OUT PB RUN RUNB

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------

* tail
XMT   tail   PB     VDD   VDD  sg13_lv_pmos w=70u   l=1u    ng=7  as=21p     ad=21p     ps=144.2u pd=144.2u $ seven PB units, 7.4 uA, keeps the comparator within 12 uA

* input pair
XM1   left   INP    tail  VDD  sg13_lv_pmos w=42u   l=1u    ng=7  as=12.6p   ad=12.6p   ps=88.2u  pd=88.2u  $ weak inversion, 42 um2 for matching
XM2   right  INM    tail  VDD  sg13_lv_pmos w=54.99u l=1u   ng=9  as=16.497p ad=16.497p ps=115.38u pd=115.38u $ 1.309 times XM1, sets the early trip

* common-mode loads
XM3   left   middle VSS   VSS  sg13_lv_nmos w=8u    l=16u   ng=1  as=2.4p    ad=2.4p    ps=16.6u  pd=16.6u  $ gm/ID 9, long L halves the load offset at the input
XM4   right  middle VSS   VSS  sg13_lv_nmos w=8u    l=16u   ng=1  as=2.4p    ad=2.4p    ps=16.6u  pd=16.6u  $ matches XM3

* gain resistors
XR1   left   middle VSS   rppd w=0.5u l=110u b=0                                                            $ 57 kOhm, gain 5 divides the later offsets
XR2   right  middle VSS   rppd w=0.5u l=110u b=0                                                            $ matches XR1

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

XMB   bias   PB     VDD   VDD  sg13_lv_pmos w=5u    l=1u    ng=1  as=1.5p    ad=1.5p    ps=10.6u  pd=10.6u  $ half a PB unit
XMBN  bias   bias   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1  as=0.6p    ad=0.6p    ps=4.6u   pd=4.6u   $ diode for the NMOS sinks, 8 um2 for matching

* ----------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------

XM7   sink   bias   VSS   VSS  sg13_lv_nmos w=7u    l=4u    ng=1  as=2.1p    ad=2.1p    ps=14.6u  pd=14.6u  $ 3.5 diodes, 2.6 uA tail
XM5   trip   left   sink  VSS  sg13_lv_nmos w=8u    l=1u    ng=2  as=2.4p    ad=2.4p    ps=17.2u  pd=17.2u  $ weak inversion, 8 um2, offset divided by the first-stage gain
XM6   second right  sink  VSS  sg13_lv_nmos w=8u    l=1u    ng=2  as=2.4p    ad=2.4p    ps=17.2u  pd=17.2u  $ matches XM5
XM8   trip   trip   VDD   VDD  sg13_lv_pmos w=2u    l=1u    ng=1  as=0.6p    ad=0.6p    ps=4.6u   pd=4.6u   $ mirror diode, gm/ID 14, below XM5's gm
XM9   second trip   VDD   VDD  sg13_lv_pmos w=2u    l=1u    ng=1  as=0.6p    ad=0.6p    ps=4.6u   pd=4.6u   $ matches XM8

* The resistor holds second within about 0.1 V of trip before the
* crossing, so the node never rails and needs no long slew. It is rppd
* because a high-poly load (-2300 ppm/K, +/-24.5 %) let the third
* stage's step reach 30 mV at the input at ff, 125 C.
XRY   second trip   VSS   rppd w=0.5u l=220u b=0                                                            $ 115 kOhm, tracks the first-stage resistors

* ----------------------------------------------------------------------
* Third stage and output
* ----------------------------------------------------------------------

XM10  third  second VDD   VDD  sg13_lv_pmos w=2u    l=1u    ng=1  as=0.6p    ad=0.6p    ps=4.6u   pd=4.6u   $ copy of XM9
XM11  third  bias   VSS   VSS  sg13_lv_nmos w=2.28u l=4u    ng=1  as=0.684p  ad=0.684p  ps=5.16u  pd=5.16u  $ 1.14 diodes, 0.84 uA, two thirds of XM10 at balance
XM12  drive  third  VDD   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1  as=0.15p   ad=0.15p   ps=1.6u   pd=1.6u   $ light load on third
XM13  drive  third  VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p   ad=0.09p   ps=1.2u   pd=1.2u   $ light load on third
XM14  OUT    drive  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.6p    ad=0.6p    ps=4.6u   pd=4.6u   $ drives the latch and 10 fF
XM15  OUT    drive  VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.3p    ad=0.3p    ps=2.6u   pd=2.6u   $ drives the latch and 10 fF

* ----------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------

XM16  second RUN    VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  as=0.09p   ad=0.09p   ps=1.2u   pd=1.2u   $ minimum
XM17  third  RUNB   VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.09p   ad=0.09p   ps=1.2u   pd=1.2u   $ minimum, holds OUT low

* ----------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------

* Local nets run under 10 um of Metal1, about 1 fF each; the tail
* joins the pair's fingers.
XWLEFT   left   VSS cparasitic c=1f
XWRIGHT  right  VSS cparasitic c=1f
XWSECOND second VSS cparasitic c=1f
XWTRIP   trip   VSS cparasitic c=1f
XWTHIRD  third  VSS cparasitic c=1f
XWDRIVE  drive  VSS cparasitic c=1f
XWTAIL   tail   VSS cparasitic c=3f

.ends comp
