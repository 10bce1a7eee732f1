* ======================================================================
* comp.spice  two-stage ramp comparator
* ======================================================================

* The third stage copies the mirror branch, so it trips when second
* equals mirror and the systematic offset does not rest on an inverter
* threshold.
*
* Operating points from doc/tables at tt (PMOS at 0.1 uA/um, NMOS at 2 uA/um)
*   pmos l=0.5u   gm/ID 25   Vsg 0.35 V
*   nmos l=0.5u   gm/ID 16   Vgs 0.33 V
*   pmos l=1u     gm/ID 21   Vsg 0.38 V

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

* ----------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------

* Local nets run under 10 um of Metal1, about 1 fF each; the tail
* joins the pair's fingers.
XWLEFT   left   VSS cparasitic c=1f
XWRIGHT  right  VSS cparasitic c=1f
XWSECOND second VSS cparasitic c=1f
XWMIRROR mirror VSS cparasitic c=1f
XWTHIRD  third  VSS cparasitic c=1f
XWDRIVE  drive  VSS cparasitic c=1f
XWTAIL   tail   VSS cparasitic c=3f

.ends comp
