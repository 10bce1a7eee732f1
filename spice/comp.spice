* ======================================================================
* comp.spice  two-stage ramp comparator
* ======================================================================
*
* Gain chain: PMOS pair into diode loads, a current-mirror second stage
* (second) loaded by rhigh, a third stage (third) whose devices copy the
* mirror branch, then two inverters. The third stage trips exactly when
* second equals mirror, so the systematic offset stays below about 1 mV
* without relying on the inverter threshold.
*
* Key lone-device numbers (dev.sp, tt, 27 C, 1.2 V):
*   pmos w=20u l=0.5u ng=2 at 2 uA    gm/ID 26.6  gm 53 uS  Vsg 0.34 V
*   nmos w=2u  l=0.5u      at 4 uA    gm/ID 17.4  Vgs 0.33 V
*   pmos w=10u l=1u   unit at 1 uA    gm/ID 23.6  Vsg 0.36 V

.subckt comp VDD VSS INP INM OUT PB RUN RUNB

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------

* tail
XMT   tail   PB     VDD  VDD  sg13_lv_pmos w=40u  l=1u    ng=4 as=12p   ad=12p   ps=82.4u pd=82.4u  $ four PB units, 4 uA

* input pair
XM1   left   INP    tail VDD  sg13_lv_pmos w=20u  l=0.5u  ng=2 as=6p    ad=6p    ps=41.2u pd=41.2u  $ weak inversion, gm/ID 26
XM2   right  INM    tail VDD  sg13_lv_pmos w=20u  l=0.5u  ng=2 as=6p    ad=6p    ps=41.2u pd=41.2u  $ weak inversion, gm/ID 26

* diode loads
XM3   left   left   VSS  VSS  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ gm/ID 17, gain about 1.5
XM4   right  right  VSS  VSS  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ gm/ID 17, gain about 1.5

* ----------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------

XM5   second right  VSS  VSS  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ copy of XM4, 1:1
XM6   mirror left   VSS  VSS  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ copy of XM3, 1:1
XM7   mirror mirror VDD  VDD  sg13_lv_pmos w=2u   l=0.26u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ small, low cap on mirror
XM8   second mirror VDD  VDD  sg13_lv_pmos w=2u   l=0.26u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ matches XM7

* The load keeps second in its linear range before the crossing, so the
* node never rails and its lag stays near R*C (about 1 ns).
XRY   second mirror VSS  rhigh w=0.5u l=37u b=0                                                     $ 100 kOhm

* ----------------------------------------------------------------------
* Third stage and output
* ----------------------------------------------------------------------

XM9   third  second VDD  VDD  sg13_lv_pmos w=2u   l=0.26u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ copy of XM7
XM10  third  left   VSS  VSS  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ copy of XM6

* Inverter threshold is set near the mirror voltage (about 0.75 V) so that
* XM9 and XM10 see the same drain voltages as XM7 and XM6 at the trip.
XM11  drive  third  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ strong, high threshold
XM12  drive  third  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u   $ weak, high threshold
XM13  OUT    drive  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ drives 10 fF
XM14  OUT    drive  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ drives 10 fF

* ----------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------

XM15  second RUN    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u   $ minimum
XM16  third  RUNB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u   $ minimum
XM17  left   RUNB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u   $ minimum
XM18  right  RUNB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u   $ minimum

.ends comp
