* loop.sp  V-to-I loop gain at trim codes 0 and 127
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

* the vtoi loop, broken at the OTA feedback input
XOTA  vdd 0 vref fb vr bgn pb pc run runb ota
XMIR  vdd 0 pb pc ia ib bgn bg run runb mirror
XDAC  vr 0 vdd t05 t05 t05 t05 t05 t05 t6 rdac
XWR   vr 0 cparasitic c=30f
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
* current; the startup and powerup benches judge start-up.
.nodeset v(vr)=0.25 v(fb)=0.25

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 127
  if $code = 127
    alter vt05s dc = $supply
    alter vt6s dc = $supply
  end
  ac dec 20 1k 1g
  let loop = -v(vr)/v(fb)
  let phase = cph(loop)*180/pi
  meas ac ugf when vdb(loop)=0 fall=1
  meas ac phase_at find phase at=ugf
  let pm = 180 + phase_at
  let dc_gain = vdb(loop)[0]
  let ugf_mhz = ugf/1e6
  echo "code $code"
  echo "phase_margin_deg = $&pm"
  echo "loop_gain_db = $&dc_gain"
  echo "unity_gain_mhz = $&ugf_mhz"
end
.endc
.end
