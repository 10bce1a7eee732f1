* ======================================================================
* ramp.spice  timing capacitors with reset switches
* ======================================================================

.subckt ramp VSS CA CB RSTA RSTB
XCA  CA VSS cap_cmim w=53.83u l=53.83u                                                ; 4.36 pF: centres the slow and fast corners in the trim range at 0.95 I_R
XCB  CB VSS cap_cmim w=53.83u l=53.83u                                                ; matched to XCA
XSA  CA RSTA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u   ; 70 Ohm at ss, -40 C: I x Ron under 0.8 mV
XSB  CB RSTB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u   ; matched to XSA
XWA  CA VSS cparasitic c=30f
XWB  CB VSS cparasitic c=30f
.ends ramp
