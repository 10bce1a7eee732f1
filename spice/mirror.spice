* ======================================================================
* mirror.spice  low-voltage cascode PMOS mirror, start-up, bias-good
* ======================================================================
* PC is the input: the drain of the V-to-I device pulls I_R out of it.
* BGN carries the current of XMNS, a copy of the V-to-I device at 1/96
* of its size that takes 0.6 to 0.9 % of I_R, so bias-good sees the
* current through the trim resistor and never the start-up current.

.subckt mirror VDD VSS PB PC IA IB BGN BG RUN RUNB

* input branch
XM1  x   PB VDD VDD sg13_lv_pmos w=200u l=2u  ng=20 as=60p ad=60p ps=412u pd=412u   ; 0.5 uA a 10 um / 2 um finger, same Vsg as a 10 um / 1 um PB unit at 1 uA
XM2  PB  PC x   x   sg13_lv_pmos w=200u l=0.5u ng=20 as=60p ad=60p ps=412u pd=412u  ; own well, lowest-Vt length, half the density: Vsg 30 mV below XM1
XRB  PB  PC VSS rppd w=1u l=62u b=0                                                  ; 16 kOhm: XM1 saturated at code 0, V-to-I device at code 127

* charge output A
XM1A xa  PB VDD VDD sg13_lv_pmos w=190u l=2u  ng=19 as=57p ad=57p ps=391.4u pd=391.4u ; 19 of the 20 fingers of XM1
XM2A IA  PC xa  xa  sg13_lv_pmos w=190u l=0.5u ng=19 as=57p ad=57p ps=391.4u pd=391.4u ; 19 of the 20 fingers of XM2

* charge output B
XM1B xb  PB VDD VDD sg13_lv_pmos w=190u l=2u  ng=19 as=57p ad=57p ps=391.4u pd=391.4u ; 19 of the 20 fingers of XM1
XM2B IB  PC xb  xb  sg13_lv_pmos w=190u l=0.5u ng=19 as=57p ad=57p ps=391.4u pd=391.4u ; 19 of the 20 fingers of XM2

* power-down
XMOFF PB RUN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; pulls every PMOS source off while RUN is low

* start-up, on while RUN and not BG
XMS1 PC  RUN ns1 VSS sg13_lv_nmos w=0.6u l=8u ng=1 as=0.18p ad=0.18p ps=2.4u pd=2.4u ; about 10 uA, pulled through XRB so PC opens the OTA cascodes
XMS2 ns1 STUP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; series cut-off, minimum length for low leakage
XGP1 ns2 RUNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP2 STUP BG ns2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGN1 STUP RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGN2 STUP BG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* bias-good threshold
* The long sink has its gate on VDD: on RUN its channel charge would
* kick bgc high and let one clock edge out before the bias is good.
* XMBR must stay under half the saturated XMBC current at code 0 on
* every corner, so bias-good asserts once the copy reaches 35 to 45 %
* of its code-0 value.
XMBD BGN BGN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u      ; small gate, the copy is 55 to 110 nA
XMBC bgc BGN VDD VDD sg13_lv_pmos w=8u l=0.5u ng=8 as=2.4p ad=2.4p ps=20.8u pd=20.8u    ; eight XMBD fingers, 0.46 to 0.9 uA saturated
XMBR bgc VDD VSS VSS sg13_lv_nmos w=0.15u l=100u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u ; about 0.2 uA with bgc at mid-rail, 0.25 uA at most
XCBG bgc VSS cap_cmim w=8u l=8u                                                          ; 100 fF, bias-good waits about 100 ns for a steady copy
XMBO bgc RUNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; holds bias-good low while stopped
XMBU BGN RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; diode gate off while stopped
XIP1 bgi bgc VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; long inverter, bgc moves slowly
XIN1 bgi bgc VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XIP2 BG  bgi VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIN2 BG  bgi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends mirror
