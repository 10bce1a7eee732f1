* ======================================================================
* vtoi_match.inc  V-to-I core at code 64 for the matching bench
* ======================================================================
VDD vdd 0 {vdd}

* reference, 20 kOhm source, macro decoupling
VREFS vref_src 0 0.25
XRREF vref_src vref 0 rppd w=1u l=76.5u b=0
XCDEC vref 0 cap_cmim w=36.5u l=36.5u

* enables and the code-64 trim word through kit cells
VRUNS run_src 0 {vdd}
XBRUN run  run_src vdd 0 sg13g2_buf_1
XIRUN runb run_src vdd 0 sg13g2_inv_1
VT05S t05_src 0 0
VT6S  t6_src 0 {vdd}
XB05  t05 t05_src vdd 0 sg13g2_buf_1
XB6   t6 t6_src vdd 0 sg13g2_buf_1

* core, both charge outputs held at mid-ramp
XCORE vdd 0 vref ia ib bg run runb pb pc t05 t05 t05 t05 t05 t05 t6 vtoi
VIA   ia 0 0.125
VIB   ib 0 0.125
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
