* ======================================================================
* wentrim.spice  4 MHz trimmed RC oscillator, top level
* ======================================================================

* ----------------------------------------------------------------------
* Reference watch
* ----------------------------------------------------------------------
* Bias-good follows the charge current, which lags VREF by up to a
* microsecond at slow, so it can neither hold the clock while VREF ramps
* nor stop it when VREF falls away. Two detectors compare VREF with a
* slow copy of itself and clear bias-good while the two differ by more
* than about n UT ln 2 in either direction (20, 25 and 31 mV at -40, 27
* and 125 C from lone pairs of the kit, about 2.3 mV sigma).

.subckt refwatch VDD VSS VREF PB BG BGQ

* slow copy of VREF
XRSLOW slow    VREF   VSS   rhigh w=0.5u l=154u b=0                                                          ; 500 kOhm, 290 to 850 ns with XCSLOW and the detector gates over corners
XCSLOW slow    VSS    cap_cmim w=25.8u l=25.8u                                                               ; 1 pF

* falling detector, fall_ok low while VREF is below the slow copy
XMFT   ftail   PB     VDD   VDD sg13_lv_pmos w=10u l=1u ng=1 as=3p   ad=3p   ps=20.6u pd=20.6u               ; one PB unit, 1 uA
XMFA   fdiode  slow   ftail VDD sg13_lv_pmos w=8u  l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u               ; twice XMFB, sets the trip offset
XMFB   fall    VREF   ftail VDD sg13_lv_pmos w=4u  l=1u ng=1 as=1.2p ad=1.2p ps=8.6u  pd=8.6u                ; 4 um2, about 1.2 mV sigma
XMFD   fdiode  fdiode VSS   VSS sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u  pd=4.6u                ; mirror load
XMFM   fall    fdiode VSS   VSS sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u  pd=4.6u                ; matches XMFD
XMFS   fall_ok fall   VSS   VSS sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u  pd=4.6u                ; copy of XMFD, 0.67 uA at balance
XMFL   fall_ok PB     VDD   VDD sg13_lv_pmos w=5u  l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u               ; half a PB unit, trips just before balance

* rising detector, rise_ok low while VREF is above the slow copy
XMRT   rtail   PB     VDD   VDD sg13_lv_pmos w=10u l=1u ng=1 as=3p   ad=3p   ps=20.6u pd=20.6u               ; one PB unit, 1 uA
XMRA   rdiode  VREF   rtail VDD sg13_lv_pmos w=8u  l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u               ; twice XMRB, sets the trip offset
XMRB   rise    slow   rtail VDD sg13_lv_pmos w=4u  l=1u ng=1 as=1.2p ad=1.2p ps=8.6u  pd=8.6u                ; 4 um2, about 1.2 mV sigma
XMRD   rdiode  rdiode VSS   VSS sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u  pd=4.6u                ; mirror load
XMRM   rise    rdiode VSS   VSS sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u  pd=4.6u                ; matches XMRD
XMRS   rise_ok rise   VSS   VSS sg13_lv_nmos w=2u  l=2u ng=1 as=0.6p ad=0.6p ps=4.6u  pd=4.6u                ; copy of XMRD, 0.67 uA at balance
XMRL   rise_ok PB     VDD   VDD sg13_lv_pmos w=5u  l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u               ; half a PB unit, trips just before balance

* qualified bias-good
XMGPA  bgq_bar BG      VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u       ; minimum logic
XMGPB  bgq_bar fall_ok VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u       ; minimum logic
XMGPC  bgq_bar rise_ok VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u       ; minimum logic
XMGNA  bgq_bar BG      upper VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u       ; series stack of three
XMGNB  upper   fall_ok lower VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u       ; series stack of three
XMGNC  lower   rise_ok VSS   VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u       ; series stack of three
XMQP   BGQ     bgq_bar VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=2.6u pd=2.6u       ; minimum logic
XMQN   BGQ     bgq_bar VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.15p  ad=0.15p  ps=1.6u pd=1.6u       ; minimum logic

* wiring
XWSLOW slow    VSS    cparasitic c=10f
XWFALL fall_ok VSS    cparasitic c=5f
XWRISE rise_ok VSS    cparasitic c=5f
XWGATE bgq_bar VSS    cparasitic c=5f

.ends refwatch

* ----------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------

.subckt wentrim VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK

XCORE  VDD VSS VREF IA IB BG RUN RUNB PB PC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 vtoi
XRAMP  VSS IA IB RSTA RSTB ramp
XCMPA  VDD VSS IA VREF CAH PB RUN RUNB comp
XCMPB  VDD VSS IB VREF CBH PB RUN RUNB comp
XWATCH VDD VSS VREF PB BG BGQ refwatch
XLAT   VDD VSS EN BGQ CAH CBH RSTA RSTB CLK RUN RUNB latch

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
XWBGQ  BGQ  VSS cparasitic c=10f
.ends wentrim
