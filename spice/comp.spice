* ======================================================================
* comp.spice  three-stage ramp comparator
* ======================================================================

* The first stage sets the noise, the matching and most of the delay.
* Its loads take their gates from the midpoint of the two gain
* resistors, so they carry the common mode only and the resistors,
* which carry no bias current, set the differential gain.
*
* The third stage copies the second stage's diode, so its trip sits at
* the second stage's balance and not on an inverter threshold.
*
* Operating points at tt, 27 C
*   input pair    4 uA each, gm/ID 23, 0.38 mV pair sigma
*   loads         4 uA each, gm/ID 9, 0.83 mV pair sigma at a third of the pair's gm
*   second stage  2.5 uA tail

.subckt comp VDD VSS INP INM OUT PB RUN RUNB

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------

* tail
XMT   tail   PB     VDD   VDD  sg13_lv_pmos w=80u  l=1u    ng=8 as=24p   ad=24p   ps=164.8u pd=164.8u $ eight PB units, 8 uA for the noise

* input pair
XM1 left INP tail VDD sg13_lv_pmos w=40u l=1u ng=8 as=12.0p ad=12.0p ps=84.8u pd=84.8u
XM2 right INM tail VDD sg13_lv_pmos w=50u l=1u ng=10 as=15.0p ad=15.0p ps=106.0u pd=106.0u

* common-mode loads
XM3 left middle VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM4 right middle VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* gain resistors
XR1 left middle VSS rppd w=0.5u l=110u b=0
XR2 right middle VSS rppd w=0.5u l=110u b=0

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

XMB   bias   PB     VDD   VDD  sg13_lv_pmos w=5u   l=1u    ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u   $ half a PB unit
XMBN bias bias VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ----------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------

XM7 sink bias VSS VSS sg13_lv_nmos w=7u l=4u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u
XM5 trip left sink VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u
XM6 second right sink VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u
XM8 trip trip VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM9 second trip VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* The resistor holds second within about 0.1 V of trip before the
* crossing, so the node never rails and needs no long slew. It is rppd
* because the third stage trips a fixed current step before balance,
* and a high-poly load (-2300 ppm/K, +/-24.5 %) let that step reach
* 30 mV at the input at ff and 125 C, ahead of the ramp crossing.
XRY second trip VSS rppd w=0.5u l=220u b=0

* ----------------------------------------------------------------------
* Third stage and output
* ----------------------------------------------------------------------

XM10 third second VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM11 third bias VSS VSS sg13_lv_nmos w=2.3u l=4u ng=1 as=0.69p ad=0.69p ps=5.2u pd=5.2u
XM12  drive  third  VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u    $ light load on third
XM13  drive  third  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ light load on third
XM14  OUT    drive  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u    $ drives the latch and 10 fF
XM15  OUT    drive  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u    $ drives the latch and 10 fF

* ----------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------

XM16  second RUN    VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ minimum
XM17  third  RUNB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u  pd=1.2u    $ minimum, holds OUT low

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
