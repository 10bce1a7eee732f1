* dac.sp  charge current at every trim code
VDD vdd 0 {vdd}

* reference, 20 kOhm source, macro decoupling
VREFS vref_src 0 0.25
XRREF vref_src vref 0 rppd w=1u l=76.5u b=0
XCDEC vref 0 cap_cmim w=36.5u l=36.5u

* enables, and trim bits counting up through kit cells
.param step=1.5u
VRUNS run_src 0 {vdd}
XBRUN run  run_src vdd 0 sg13g2_buf_1
XIRUN runb run_src vdd 0 sg13g2_inv_1
VT0S  t0_src 0 pulse(0 {vdd} {1*step} 0.1n 0.1n {1*step-0.1n} {2*step})
VT1S  t1_src 0 pulse(0 {vdd} {2*step} 0.1n 0.1n {2*step-0.1n} {4*step})
VT2S  t2_src 0 pulse(0 {vdd} {4*step} 0.1n 0.1n {4*step-0.1n} {8*step})
VT3S  t3_src 0 pulse(0 {vdd} {8*step} 0.1n 0.1n {8*step-0.1n} {16*step})
VT4S  t4_src 0 pulse(0 {vdd} {16*step} 0.1n 0.1n {16*step-0.1n} {32*step})
VT5S  t5_src 0 pulse(0 {vdd} {32*step} 0.1n 0.1n {32*step-0.1n} {64*step})
VT6S  t6_src 0 pulse(0 {vdd} {64*step} 0.1n 0.1n {64*step-0.1n} {128*step})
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
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The code steps once every 1.5 us and each current is read just before
* the next step. An operating point per code was tried first: with some
* mismatch samples it fell back to source stepping and landed on wrong
* states at a few codes.
* Truncation control stays at its default: the currents are read once
* settled, and trtol=1 gave the same 128 currents at fast in 40 % more time.
.option method=gear
.tran 10n 192u

.control
set num_threads=1
run
shell rm -f dac_currents.txt
let code = 0
while code < 128
  let sample_time = (code + 1) * 1.5u - 20n
  meas tran current find i(via) at=$&sample_time
  print current >> dac_currents.txt
  let code = code + 1
end
echo "codes = $&code"
.endc
.end
