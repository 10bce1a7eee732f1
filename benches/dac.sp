* dac.sp  charge current at every trim code
VDD vdd 0 {vdd}

* reference, 20 kOhm source, macro decoupling
VREFS vref_src 0 0.25
XRREF vref_src vref 0 rppd w=1u l=76.5u b=0
XCDEC vref 0 cap_cmim w=36.5u l=36.5u

* enables and trim bits through kit cells
VRUNS run_src 0 {vdd}
XBRUN run  run_src vdd 0 sg13g2_buf_1
XIRUN runb run_src vdd 0 sg13g2_inv_1
VT0S  t0_src 0 0
VT1S  t1_src 0 0
VT2S  t2_src 0 0
VT3S  t3_src 0 0
VT4S  t4_src 0 0
VT5S  t5_src 0 0
VT6S  t6_src 0 0
XBT0  t0 t0_src vdd 0 sg13g2_buf_1
XBT1  t1 t1_src vdd 0 sg13g2_buf_1
XBT2  t2 t2_src vdd 0 sg13g2_buf_1
XBT3  t3 t3_src vdd 0 sg13g2_buf_1
XBT4  t4 t4_src vdd 0 sg13g2_buf_1
XBT5  t5 t5_src vdd 0 sg13g2_buf_1
XBT6  t6 t6_src vdd 0 sg13g2_buf_1

* core, charge outputs held at mid-ramp
XCORE vdd 0 vref ia ib bg run runb pb pc t0 t1 t2 t3 t4 t5 t6 vtoi
VIA   ia 0 0.125
VIB   ib 0 0.125
.include $ROOT/spice/vtoi.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set code = 0
shell rm -f dac_currents.txt
repeat 128
  let rest = $code
  foreach bit 6 5 4 3 2 1 0
    let weight = 2^$bit
    if rest >= weight
      alter vt{$bit}s dc = $supply
      let rest = rest - weight
    else
      alter vt{$bit}s dc = 0
    end
  end
  op
  print i(via) >> dac_currents.txt
  let next = $code + 1
  set code = "$&next"
end
echo "codes = $code"
.endc
.end
