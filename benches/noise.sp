* noise.sp  charge-current noise and its timing error, from .noise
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

* core, both charge outputs into noiseless 10 kOhm sense loads
XCORE  vdd 0 vref ia ib bg run runb pb pc t05 t05 t05 t05 t05 t05 t6 vtoi
RSENA  ia 0 10k noisy=0
RSENB  ib 0 10k noisy=0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Timing error of the charge path. Each output is split into its own
* noise and the part common to both, from the spectra of A, B and A - B.
* Every spectrum is weighted by the cycle-to-cycle transfer (the charge
* of one half period or of a whole period, differenced over one period)
* and integrated from 100 Hz to 1 GHz; the figures are that rms over
* two, the half-period share of cycle-to-cycle jitter. White noise gives
* exactly the plain half-period rms; wander below the period cancels.
.control
set num_threads=1
op
let charge = v(ia)/10k
let charge_ua = charge*1e6
let shot = 2*1.602e-19*charge
set charge = "$&charge"
set charge_ua = "$&charge_ua"
set shot = "$&shot"

noise v(ia) vrefs dec 50 100 1g
setplot noise1
let sa = (onoise_spectrum/10k)^2
noise v(ib) vrefs dec 50 100 1g
setplot noise3
let sb = (onoise_spectrum/10k)^2
noise v(ia,ib) vrefs dec 50 100 1g
setplot noise5
let sd = (onoise_spectrum/10k)^2
let f = frequency
let sc = (noise1.sa + noise3.sb - sd)/2
let sown_a = noise1.sa - sc
let sown_b = noise3.sb - sc

* transfers of one period (common) and one half period (own), in s^2
let th = 125n
let tp = 2*th
let diff = 4*sin(pi*f*tp)^2
let h_common = (sin(pi*f*tp)/(pi*f))^2*diff
let h_own = (sin(pi*f*th)/(pi*f))^2*diff
let i2 = $charge*$charge
let var_a = integ(sown_a*h_own/i2)
let var_b = integ(sown_b*h_own/i2)
let var_c = integ(sc*h_common/i2)
let last = length(f) - 1
let own_a_ps = sqrt(var_a[last])/2*1e12
let own_b_ps = sqrt(var_b[last])/2*1e12
let common_ps = sqrt(var_c[last])/2*1e12
let charge_path_ps = sqrt(var_a[last] + var_b[last] + var_c[last])/2*1e12

* reset kT/C of the ramp cell's 4.36 pF timing capacitor at the code-64 slope
let cramp = 4.36p
let slope = $charge/cramp
let ktc_ps = sqrt(1.380649e-23*(273.15 + $temp)/cramp)/slope*1e12

* spectra at 1 MHz as multiples of 2qI (100 Hz at index 0, 50 a decade)
let ratio_a_1meg = noise1.sa[200]/$shot
let ratio_common_1meg = sc[200]/$shot
let density_1meg_pa = sqrt(noise1.sa[200])*1e12
echo "charge_current_ua = $charge_ua"
echo "noise_1meg_pa_rthz = $&density_1meg_pa"
echo "noise_ratio_2qi_1meg = $&ratio_a_1meg"
echo "common_ratio_2qi_1meg = $&ratio_common_1meg"
echo "own_a_ps = $&own_a_ps"
echo "own_b_ps = $&own_b_ps"
echo "common_ps = $&common_ps"
echo "charge_path_ps = $&charge_path_ps"
echo "ktc_ps = $&ktc_ps"
.endc
.end
