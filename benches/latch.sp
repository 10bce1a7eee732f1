latch testbench
* ======================================================================
* latch.sp  phase latch sequence, fault and delay bench
* ======================================================================

* ----------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------
* Each input is a 100 ps edge behind 200 Ohm. A single comparator pulse
* is 0.5 ns wide, so the state must be taken and held from a short pulse.

VDD vdd 0 {vdd}

* Enable and bias good
* EN falls in phase A at 180 ns and in phase B at 250 ns. BG drops for
* 10 ns at 300 ns while running.
VEN en_source 0 pwl(0 0 10n 0 10.1n {vdd} 180n {vdd} 180.1n 0 220n 0 220.1n {vdd}
+ 250n {vdd} 250.1n 0 280n 0 280.1n {vdd})
VBG bg_source 0 pwl(0 0 20n 0 20.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd})

* Comparator pulses
* CAH and CBH overlap at 120 ns (phase A) and at 160 ns (phase B). CBH
* at 260 ns and CAH at 270 ns arrive while stopped and must be ignored.
VCAH cah_source 0 pwl(0 0
+ 40n 0 40.1n {vdd} 40.5n {vdd} 40.6n 0
+ 80n 0 80.1n {vdd} 80.5n {vdd} 80.6n 0
+ 120n 0 120.1n {vdd} 124n {vdd} 124.1n 0
+ 140n 0 140.1n {vdd} 140.5n {vdd} 140.6n 0
+ 160n 0 160.1n {vdd} 164n {vdd} 164.1n 0
+ 200n 0 200.1n {vdd} 200.5n {vdd} 200.6n 0
+ 240n 0 240.1n {vdd} 240.5n {vdd} 240.6n 0
+ 270n 0 270.1n {vdd} 270.5n {vdd} 270.6n 0)
VCBH cbh_source 0 pwl(0 0
+ 60n 0 60.1n {vdd} 60.5n {vdd} 60.6n 0
+ 100n 0 100.1n {vdd} 100.5n {vdd} 100.6n 0
+ 118n 0 118.1n {vdd} 125n {vdd} 125.1n 0
+ 160n 0 160.1n {vdd} 164n {vdd} 164.1n 0
+ 260n 0 260.1n {vdd} 260.5n {vdd} 260.6n 0)

REN  en_source  en  200
RBG  bg_source  bg  200
RCAH cah_source cah 200
RCBH cbh_source cbh 200

* ----------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------

XDUT vdd 0 en bg cah cbh rsta rstb clk run runb latch

XLOADRSTA rsta 0 cparasitic c=30f
XLOADRSTB rstb 0 cparasitic c=30f
XLOADCLK  clk  0 cparasitic c=25f
XLOADRUN  run  0 cparasitic c=50f
XLOADRUNB runb 0 cparasitic c=50f

* ----------------------------------------------------------------------
* Measurements and checks
* ----------------------------------------------------------------------

.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1

* Idle supply current
* The operating point at time zero is the stopped state. A transient
* sample taken soon after a stop reads several times higher, because
* the leakage is still settling hundreds of nanoseconds later.
op
let idle_current_na = -i(VDD) * 1e9
echo "idle_current_na = $&idle_current_na"

tran 10p 320n
linearize
let half = v(vdd)[0]/2

* Delays
* The first CAH pulse (40 ns) ends phase A, the first CBH pulse (60 ns)
* ends phase B.
meas tran tpd_cah_rsta trig v(cah) val=$&half rise=1 td=35n targ v(rsta) val=$&half rise=1 td=35n
meas tran tpd_cah_clk  trig v(cah) val=$&half rise=1 td=35n targ v(clk)  val=$&half fall=1 td=35n
meas tran tpd_cbh_rstb trig v(cbh) val=$&half rise=1 td=55n targ v(rstb) val=$&half rise=1 td=55n
let tpd_cah_rsta_ns = tpd_cah_rsta * 1e9
let tpd_cah_clk_ns  = tpd_cah_clk * 1e9
let tpd_cbh_rstb_ns = tpd_cbh_rstb * 1e9
echo "tpd_cah_rsta_ns = $&tpd_cah_rsta_ns"
echo "tpd_cah_clk_ns = $&tpd_cah_clk_ns"
echo "tpd_cbh_rstb_ns = $&tpd_cbh_rstb_ns"

let step = time[1] - time[0]

* Expected levels
* One row a sample time: RSTA, RSTB, CLK and RUN (RUNB is checked as the
* complement of RUN).
compose sample_time values 5n  15n 25n 45n 65n 85n 105n 119n 122n 128n 145n 162n 168n 185n 205n 215n 225n 245n 255n 262n 272n 285n 305n 315n
compose expect_rsta values 1   1   0   1   0   1   0    0    1    0    1    1    0    0    1    1    0    1    1    1    1    0    1    0
compose expect_rstb values 1   1   1   0   1   0   1    1    1    1    0    1    1    1    1    1    1    0    1    1    1    1    1    1
compose expect_clk  values 0   0   1   0   1   0   1    1    0    1    0    0    1    1    0    0    1    0    0    0    0    1    0    1
compose expect_run  values 0   1   1   1   1   1   1    1    1    1    1    1    1    1    0    0    1    1    0    0    0    1    1    1

let level_errors = 0
let index = 0
while index < length(sample_time)
  let point = floor(sample_time[index]/step + 0.5)
  let level_errors = level_errors + abs((v(rsta)[point] gt half) - expect_rsta[index])
  let level_errors = level_errors + abs((v(rstb)[point] gt half) - expect_rstb[index])
  let level_errors = level_errors + abs((v(clk)[point]  gt half) - expect_clk[index])
  let level_errors = level_errors + abs((v(run)[point]  gt half) - expect_run[index])
  let level_errors = level_errors + abs((v(runb)[point] gt half) - (1 - expect_run[index]))
  let index = index + 1
end

* Clock edge count
* Eight rising and seven falling CLK edges are expected. A runt pulse
* that crosses half supply adds one of each.
let points = length(time)
let clock_high = v(clk) gt half
let clock_change = clock_high[1,points-1] - clock_high[0,points-2]
let clock_rises = mean(clock_change gt 0.5) * (points - 1)
let clock_falls = mean(clock_change lt -0.5) * (points - 1)
let edge_errors = abs(clock_rises - 8) + abs(clock_falls - 7)

* Both switches open
let both_released = (v(rsta) lt half) and (v(rstb) lt half)
let overlap_ns = mean(both_released) * (points - 1) * step * 1e9
let overlap_errors = overlap_ns gt 0

let latch_checks = 5 * length(sample_time) + 3
let latch_errors = level_errors + edge_errors + overlap_errors
echo "latch_checks = $&latch_checks"
echo "latch_errors = $&latch_errors"
echo "latch_clock_rises = $&clock_rises"
echo "latch_clock_falls = $&clock_falls"
echo "latch_overlap_ns = $&overlap_ns"
.endc

.end
