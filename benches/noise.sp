* noise.sp  current noise of a charge output, from .noise
VDD vdd 0 {vdd}

* reference, 20 kOhm source, macro decoupling
VREFS vref_src 0 dc 0.25 ac 1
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

* core, charge output A into a noiseless 10 kOhm sense load
XCORE vdd 0 vref ia ib bg run runb pb pc t05 t05 t05 t05 t05 t05 t6 vtoi
RSENSE ia 0 10k noisy=0
VIB    ib 0 0.1
.include $ROOT/spice/vtoi.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
op
let charge_ua = v(ia)/10k*1e6
set charge = "$&charge_ua"
noise v(ia) vrefs dec 10 1k 100meg
setplot noise1
let density = onoise_spectrum/10k
let shot = sqrt(2*1.602e-19*$charge*1e-6)
let ratio = density*density/(shot*shot)
* ten points a decade from 1 kHz: index 10 is 10 kHz, index 30 is 1 MHz
let ratio_10k = ratio[10]
let ratio_1meg = ratio[30]
let density_1meg_pa = density[30]*1e12
echo "charge_current_ua = $charge"
echo "noise_1meg_pa_rthz = $&density_1meg_pa"
echo "noise_ratio_2qi_10k = $&ratio_10k"
echo "noise_ratio_2qi_1meg = $&ratio_1meg"
.endc
.end
