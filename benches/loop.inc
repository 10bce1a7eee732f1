* ======================================================================
* loop.inc  V-to-I core opened at the OTA feedback input
* ======================================================================
* Needs the core as vtoi_open, whose extra ports FB and VR are the OTA's
* inverting input and the loop node. The trim word starts at code 0.

VDD vdd 0 {vdd}

* reference, 20 kOhm source, macro decoupling
VREFS vref_src 0 0.25
XRREF vref_src vref 0 rppd w=1u l=76.5u b=0
XCDEC vref 0 cap_cmim w=36.5u l=36.5u

* enables and trim through kit cells
VRUNS run_src 0 {vdd}
XBRUN run  run_src vdd 0 sg13g2_buf_1
XIRUN runb run_src vdd 0 sg13g2_inv_1
VT05S t05_src 0 0
VT6S  t6_src 0 0
XB05  t05 t05_src vdd 0 sg13g2_buf_1
XB6   t6 t6_src vdd 0 sg13g2_buf_1

* core, charge outputs into resistive loads
XCORE vdd 0 vref ia ib bg run runb pb pc t05 t05 t05 t05 t05 t05 t6 fb vr vtoi_open
XRA   ia 0 0 rppd w=1u l=40u b=0
XRB   ib 0 0 rppd w=1u l=40u b=0

* The inductor closes the loop at DC only; the AC test signal enters
* the feedback input through a large capacitor.
LBRK  vr fb 1G
CINJ  fb inj 1
VINJ  inj 0 dc 0 ac 1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The operating point starts near the running state, because at slow the
* solver's fallback transient settles in the self-biased state with no
* current; the startup and powerup benches judge start-up. On the
* extracted core VR alone did not keep it there, so PB starts at 0.5 V.
.nodeset v(vr)=0.25 v(fb)=0.25 v(pb)=0.5
