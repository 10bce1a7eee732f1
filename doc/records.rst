==========================
Wentrim design-review runs
==========================

1. Runs
=======

The runs below cover the design-review findings that ask for a recorded figure rather than a row. All are on the schematic with the kit's models. A run named signoff run is the whole run ``signoff run signoff/wentrim.toml``, and a run named signoff sim is ``signoff sim signoff/wentrim.toml BENCH --corner CORNERS``.

1.1 R x C spread (B1, D1)
-------------------------

The rcspread bench measures the trim resistor at codes 0 and 127 with VR held at 0.25 V, and one timing capacitor with its reset switch and wiring by an AC run at 1 MHz. Each corner runs at its own temperature. The figures come from signoff sim rcspread at tt, slow and fast, with the quarter trim DAC and the 4.36 pF timing capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - C (pF)
     - R code 0 (kOhm)
     - R code 127 (kOhm)
     - R x C code 0 (ns)
     - R x C code 127 (ns)
   * - tt
     - 4.395
     - 29.182
     - 18.529
     - 128.25
     - 81.43
   * - slow
     - 4.831
     - 32.665
     - 21.053
     - 157.82
     - 101.71
   * - fast
     - 3.961
     - 26.139
     - 16.364
     - 103.54
     - 64.82

The trim range R(0) / R(127) is 1.575 at tt, 1.552 at slow and 1.597 at fast, against 1.505 to 1.536 with halves. The R x C reach of the slow corner at code 127 and of the fast corner at code 0 overlap by 1.8 % (101.71 against 103.54 ns), which is the room left for the comparator and latch delays, their spread and mismatch at the two corners. The capacitor is 4.36 pF, set so that the trim search at 27 C and 1.2 V ends three codes from the top at slow (code 124, +0.12 %) and four from the bottom at fast (code 4, +0.12 %), with code 66 (-0.01 %) at tt (signoff sim trim at tt, slow and fast).

1.2 Trim steps (B1, B5, C2, C5, R1)
-----------------------------------

The dac bench steps the code once every 1.5 us through the V-to-I core and reads the charge current at the end of each step. The steps where a copy switches in (codes 31 to 32, 63 to 64 and 95 to 96) and the extremes are listed below, in percent, from the clean-clone run of .ci/run that started at 21:31 UTC on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - slow
     - fast
   * - 31 to 32
     - 0.308
     - 0.305
     - 0.317
   * - 63 to 64
     - 0.310
     - 0.309
     - 0.317
   * - 95 to 96
     - 0.309
     - 0.306
     - 0.317
   * - smallest
     - 0.308
     - 0.305
     - 0.317
   * - largest
     - 0.380
     - 0.368
     - 0.399

Over -40 and 125 C and 1.08 and 1.32 V at each corner (own rows step_max_supply_temp and step_min_supply_temp, twelve runs) the steps stay within 0.303 and 0.399 %. Over ten mismatch samples at tt the smallest step is 0.262 % (sample 8) and the largest 0.381 % (sample 6), so the margins to the limits are 0.16 and 0.019 %. The largest nominal step, 0.399 % at fast near code 126, leaves under 0.001 % to its limit.

1.3 Noise per source (B3, C3, D3)
---------------------------------

The noise bench runs .noise at tt and code 64 on charge output A, on output B and on their difference, each sensed by a noiseless 10 kOhm load (the clean-clone run of 21:31 UTC). The spectrum common to both outputs is (S_A + S_B - S_A-B) / 2, and each output's own spectrum is the rest. Every spectrum is weighted by the cycle-to-cycle transfer, the charge of one half period for the own parts and of one whole period for the common part, differenced over one period, and integrated from 100 Hz to 1 GHz. Each figure is that rms over two, the share of one half period in the cycle-to-cycle jitter. The reset kT/C is that of one 4.36 pF timing capacitor at the code-64 slope. Every figure below is an estimate from .noise, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Source
     - Timing noise per half period (ps)
   * - own noise of charge output A
     - 38.6
   * - own noise of charge output B
     - 38.6
   * - part common to both outputs (OTA, V-to-I device, bias)
     - 64.6
   * - charge path in all (budget 80)
     - 84.5
   * - reset kT/C of one timing capacitor
     - 13.2

The charge current is 10.16 uA. At 1 MHz the noise of output A is 3.57 pA/rtHz, 3.9 times 2qI, of which 2.4 times 2qI is common to both outputs. The charge path misses its 80 ps budget because of the common part. A first-order filter of 150 kOhm and 2 pF on the output devices' gates brought the charge path to 66.3 ps in the same bench (signoff sim noise at tt on a mirror with that filter, which is not in the design), but it did not settle after bias-good within the start-up time (signoff/pending).

The comparator's input-referred noise is 65.4 uV at tt (signoff sim comp at tt), integrated from 1 kHz to 10 GHz at the third stage with the comparator held at its trip point, against the budget of 150 uV.

1.4 Comparator delay (B4, C6)
-----------------------------

The comp bench runs three copies of the ramp cell, both comparators and the latch with the macro's wire loads. Its charge currents are bench sources, which two calibration passes scale until the code-64 ramp rises at 2.1 mV/ns on the real ramp node, and the copies for codes 0 and 127 run at 1.7 and 2.6 mV/ns in proportion. The comparators take their tail bias from a copy of the mirror's input branch at 20/19 of the charge current, as in the macro. The delay runs from the ramp's crossing of VREF to the comparator output at half supply, and the threshold is the ramp voltage at that moment less VREF. The table below comes from signoff sim comp at tt, slow and fast, each with its run at 27 C and 1.2 V (runs of 00:40 UTC on 2026-12-26, with the seven-unit tail and the 54.99 um XM2 of spice/comp.spice).

.. list-table::
   :header-rows: 1

   * - Condition
     - Code 0 (ns)
     - Code 64 (ns)
     - Code 127 (ns)
     - Threshold (mV)
     - Supply (uA)
   * - tt, 27 C, 1.2 V
     - 5.79
     - 5.93
     - 5.95
     - 12.38
     - 11.28
   * - slow, 27 C, 1.2 V
     - 6.09
     - 6.17
     - 6.16
     - 12.92
     - 12.28
   * - fast, 27 C, 1.2 V
     - 5.59
     - 5.78
     - 5.81
     - 12.00
     - 10.36
   * - slow, -40 C, 1.08 V
     - 6.71
     - 6.51
     - 6.33
     - 13.58
     - 12.48
   * - fast, 125 C, 1.32 V
     - 4.63
     - 5.66
     - 6.15
     - 11.91
     - 11.15

At 27 C and 1.2 V the code-64 delay spans 5.78 to 6.17 ns over the three processes, 0.39 ns against the 0.6 ns budget. Over ten mismatch samples at tt (signoff sim comp --samples 10, 00:50 UTC) the threshold has a sigma of 0.68 mV against 1 mV, and the code-64 delay ranges from 5.51 to 6.66 ns. The input noise is 68.0 uV at tt, 52.9 uV at slow and 104.3 uV at fast.

Before the calibration the bench set its currents for 4.7 pF on the ramp node and its comparator bias at the charge current itself, which made the slope 2.08 mV/ns with the 4.36 pF capacitors and biased the comparators 5 % low. The clean-clone run of 21:31 UTC on 2026-12-25 then gave 6.15 ns at tt and 6.04 to 6.35 ns at 27 C, and 11.81 uA. At the macro's bias the comparator with eight PB units in its tail gave 5.92 ns and 12.44 uA at tt, over its 12 uA budget. Seven units gave 11.28 uA and 6.23 ns, and widening XM2 from 54 to 55.2 um gave 5.86 ns, with 5.72 ns at fast and 27 C, 0.02 ns inside the window. XM2 is therefore 54.99 um. In the second stage, XM7 sits at the edge of saturation at slow, -40 C (Vds 0.101 V against Vdsat 0.117 V); a wider sink cost 1.4 ns of delay and was not kept.

1.5 Crossings
-------------

The dac, loop, headroom, startup, comp and latch benches ran once at the crossings of records/crossings.toml (signoff sim records/crossings.toml with each bench and --corner set to the seven crossings), outside CI, before the timing capacitors were re-centred (failure 1.10 of the design failures). The dac, loop and latch benches do not contain those capacitors. Each crossing runs at its own supply and temperature, listed in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - Supply (V)
     - Temperature (C)
   * - ff_hot_low
     - ff
     - bcs
     - 1.08
     - 125
   * - ss_bcs
     - ss
     - bcs
     - 1.08
     - -40
   * - ff_wcs
     - ff
     - wcs
     - 1.32
     - 125
   * - sf_cold, sf_hot
     - sf
     - typ
     - 1.08
     - -40, 125
   * - fs_cold, fs_hot
     - fs
     - typ
     - 1.08
     - -40, 125

The figures are given in the table below. The steps are those of the dac bench, the phase margin is that of the loop bench at codes 0 and 127, the first edge that of the startup bench, and the saturation margin the least one of the headroom bench over codes 0 and 127.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Steps (%)
     - Phase margin (deg)
     - First edge (us)
     - Saturation margin (mV)
     - Comparator delay, code 64 (ns)
   * - ff_hot_low
     - 0.317 to 0.395
     - 57.7, 50.2
     - 0.59
     - -138.2 (XMCASPL)
     - 5.03
   * - ss_bcs
     - 0.300 to 0.377
     - 58.3, 53.9
     - 0.90
     - 53.4 (XMN)
     - 6.42
   * - ff_wcs
     - 0.296 to 0.390
     - 63.0, 55.7
     - 0.61
     - -139.1 (XMCASPL)
     - 6.39
   * - sf_cold
     - 0.302 to 0.373
     - 60.8, 56.4
     - 0.86
     - 40.3 (XM2 of the mirror)
     - 6.19
   * - sf_hot
     - 0.309 to 0.388
     - 62.9, 55.8
     - 0.85
     - -126.7 (XMCASPL)
     - 5.16
   * - fs_cold
     - 0.303 to 0.374
     - 61.0, 56.7
     - 0.79
     - 67.4 (XM1 of the mirror)
     - 6.18
   * - fs_hot
     - not finished
     - 63.2, 57.2
     - not finished
     - -58.7 at code 0 (XMCASPL), code 127 not finished
     - 5.42

The latch bench met every check at every crossing (0 errors of 123, no overlap of the reset releases). At 27 C and 1.2 V the comparator's code-64 delay spans 5.81 to 5.98 ns over the seven crossings, its noise is 55 to 111 uV and its supply current 10.9 to 13.3 uA at the crossings' own conditions.

Three results miss. At 125 C the OTA's left PMOS cascode XMCASPL leaves saturation at every crossing, because its gate is the mirror's cascode bias PC, which the large, low-density mirror cascodes set too close to the OTA mirror node when hot. At sf and -40 C the mirror cascode XM2 keeps only 40.3 mV at code 127. At fs and 125 C the startup run and the dac run did not finish in about 14 minutes, and they were stopped. All three stand in signoff/pending. The saturation row of the specification is judged at the slow corner, where the margin is 66.5 mV (signoff sim headroom at slow).

1.6 Trim search with mismatch at slow and fast (C1, D1)
-------------------------------------------------------

The trim search ran with ten fixed-seed mismatch samples at the slow and fast processes, at 27 C and 1.2 V, outside CI (make trim-samples, that is signoff sim trim at slow and fast with --samples 10), on the final design with 4.36 pF timing capacitors. The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Slow code
     - Slow error (%)
     - Fast code
     - Fast error (%)
   * - nominal
     - 124
     - +0.124
     - 4
     - +0.117
   * - sample 1
     - 123
     - +0.072
     - 3
     - +0.133
   * - sample 2
     - 127
     - -0.128
     - 8
     - -0.052
   * - sample 3
     - 124
     - +0.127
     - 3
     - -0.139
   * - sample 4
     - 125
     - -0.055
     - 5
     - -0.147
   * - sample 5
     - 125
     - -0.069
     - 5
     - -0.148
   * - sample 6
     - 123
     - -0.093
     - 3
     - +0.095
   * - sample 7
     - 127
     - +0.070
     - 7
     - -0.050
   * - sample 8
     - 126
     - +0.017
     - 6
     - +0.026
   * - sample 9
     - 123
     - -0.117
     - 4
     - +0.121
   * - sample 10
     - 122
     - -0.089
     - 2
     - +0.004

Every slow sample trims within 0.13 %, two of them at code 127. At fast the 10 finished samples trim within 0.15 % at codes 2 to 8.


1.7 Frequency spread over mismatch by block (C1)
------------------------------------------------

The osc bench was run at tt with ten fixed-seed mismatch samples at the tt trim code (signoff sim osc --corner tt --samples 10, 00:55 UTC on 2026-12-26), once on the design and once each on copies in which one group of blocks has its devices drawn without mismatch (mm_ok=0 on every kit device of the group). The table below gives the relative sigma of the frequency.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Sigma of f (%)
   * - every block
     - 0.602
   * - all but the comparators
     - 0.439
   * - all but the V-to-I core
     - 0.293

The duty cycle of the ten samples has a sigma of only 0.18 points, so most of the spread is common to both half periods. The V-to-I core's part, about 0.44 %, is larger than the 0.28 % that its OTA offset (0.575 mV at 0.4 % per mV), mirror error (0.157 %) and bias-good share (0.016 %) give when the core is measured alone, and the rest of it is not yet split. The comparators' part, about 0.29 %, is above the 0.19 % that their threshold sigma of 0.68 mV gives at 0.2 % per mV for each of the two.

These runs used the schematic of the V-to-I core and took the frequency from the second rising edge, while the mirror's gates still settled. On the reduced extraction of the drawn core, with the frequency taken after three edges, the same ten samples spread by 0.227 % at code 67 (signoff sim osc --corner tt --samples 10, 02:55 UTC on 2026-12-26), and by 0.225 % in the clean-clone run of 08:36 UTC on 2026-12-26 (commit 5886daf). That is below the share of the core alone. In the same clean-clone run the core's own rows read an OTA offset of 0.39 mV sigma, which gives 0.16 % at the architecture's 0.4 % per mV, and a mirror error of 0.34 % sigma, and the two together give about 0.37 % before the comparators add theirs. The model's trim-yield draws combine the block sigmas to 0.421 % (section 1.10). The reduced-extraction figure is therefore not taken as the circuit's spread. Why the whole-circuit runs on the reduced extraction read less than the core's own rows is not yet found, and the split above was not repeated there.

1.8 Model against the transistors
---------------------------------

The model bench (``python3 -m wentrim.modelbench``, bench model) simulates the blocks alone at its corner on the reduced extraction of the core, and predicts f = 1 / (T_A + T_B) with each half period T = C (V_th - V_0) / I + t_d + t_latch. The charge current I comes from the core with its outputs held at the three Gauss voltages of the ramp, and the capacitance C and reset level V_0 from the core's own ramps with the reset switches driven in the latch's order. The timing bench gives t_d, t_latch and VREF at the crossing (V_th) at three slopes around those of codes 0 and 127. The model then runs the trim search of the logic, and the bench compares it with whole-circuit transients at the code found and at codes 0 and 127. The figures below come from signoff sim model at each corner on commit 7d81911 (2026-12-26, runs between 06:49 and 07:12 UTC).

The block figures that the model took are listed in the table below, at codes 0 and 127 (output A).

.. list-table::
   :header-rows: 1

   * - Corner
     - I (uA)
     - C (pF)
     - V_0 (mV)
     - t_d (ns)
     - t_latch (ns)
     - V_th (V)
   * - tt
     - 8.09, 12.72
     - 4.70, 4.85
     - -2.2, -2.0
     - 6.55, 6.50
     - 0.55, 0.53
     - 0.2522, 0.2531
   * - slow
     - 7.21, 11.18
     - 5.11, 5.23
     - -1.6, -1.4
     - 8.18, 7.27
     - 0.86, 0.83
     - 0.2520, 0.2529
   * - fast
     - 9.01, 14.44
     - 4.32, 4.45
     - -2.8, -2.5
     - 6.10, 6.70
     - 0.41, 0.39
     - 0.2523, 0.2525

The agreement is given in the table below. The limit is 1 % at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model (MHz)
     - Transistors (MHz)
     - Error (%)
   * - tt
     - 68 (search)
     - 4.00053
     - 4.01196
     - -0.285
   * - tt
     - 0
     - 3.23197
     - 3.23981
     - -0.242
   * - tt
     - 127
     - 4.80353
     - 4.82135
     - -0.369
   * - slow
     - 127 (search)
     - 3.93822
     - 3.94951
     - -0.286
   * - slow
     - 0
     - 2.65416
     - 2.65854
     - -0.165
   * - fast
     - 9 (search)
     - 3.99718
     - 4.00896
     - -0.294
   * - fast
     - 0
     - 3.88692
     - 3.90129
     - -0.368
   * - fast
     - 127
     - 5.85194
     - 5.86880
     - -0.287

The model reads 0.17 to 0.37 % low everywhere. A whole-circuit run at tt and code 0 showed 6.38 ns of comparator delay and VREF at 0.2519 V at the crossing, against 6.55 ns and 0.2522 V from the timing bench, whose comparators take their bias from a bench copy of the mirror's input branch rather than the core. Two earlier forms of the capacitance were dropped. A small-signal AC point on a held output gave up to 5 % more than the ramps show near 0 V (model 1.4 % low at code 0), and local slopes at the Gauss nodes caught the mirror's ringing after the other output's reset (0.5 % low at code 127). At slow the search ends at code 127 because the corner runs at -40 C and 1.08 V, so only two codes are compared there.

The jitter at tt is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. Each spectrum is weighted for the cycle-to-cycle difference 4 sin^2(pi f T), the charge path also for its charging window, and the threshold terms are divided by the slope. The parts per half period at code 68 are given in the table below, against the budgets of the architecture (section 4.5).

.. list-table::
   :header-rows: 1

   * - Source
     - Model (ps)
     - Budget (ps)
   * - charge path, own part of each output
     - 38.7, 38.7
     -
   * - charge path, part common to both outputs
     - 64.7
     -
   * - charge path in all
     - 84.7
     - 80
   * - comparator input noise, both comparators
     - 31.3
     - 75
   * - reset kT/C, both capacitors
     - 13.6
     - 14
   * - VREF on Cdec at both crossings
     - 24.3
     - 23
   * - total
     - 94.5
     - 113

The cycle-to-cycle jitter is twice the total, 189 ps or 0.0756 % of the 249.97 ns period, against the specification's 0.1 %. The VREF term takes the threshold part alone and gives no credit for the part of VREF that also moves the charge current, so it is an upper estimate. The comparator noise integrates to 70.7 uV at the trip point.

The bench took 624 s at tt (with the slow run beside it), 609 s at slow and 550 s at fast, on one core each. The three whole-circuit transients take about 2 minutes each of that, and the block simulations about 4 minutes.

1.9 Temperature sweep after trim (model)
----------------------------------------

``make model-temperature`` runs the model on the reduced extraction of the core at each corner's process with its resistor and capacitor corners, trims it at 27 C and 1.2 V by the model's own search, and then runs the block simulations again at every temperature from -40 to 125 C in 5 C steps at 1.2 V and predicts f at the trimmed code. At each temperature the core is measured at that code alone and the timing bench runs one phase core at its current. The run below is ``make model-temperature-tt`` on commit 7d81911 (2026-12-26, 07:12 to 07:49 UTC, 2227 s on one core). The error is taken from 4 MHz, so it holds the trim residual as well.

The results at tt (code 68) are given in the table below.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - f (MHz)
     - Error (%)
   * - -40
     - 3.99275
     - -0.181
   * - -35
     - 3.99388
     - -0.153
   * - -30
     - 3.99486
     - -0.128
   * - -25
     - 3.99572
     - -0.107
   * - -20
     - 3.99646
     - -0.088
   * - -15
     - 3.99709
     - -0.073
   * - -10
     - 3.99761
     - -0.060
   * - -5
     - 3.99803
     - -0.049
   * - 0
     - 3.99838
     - -0.041
   * - 5
     - 3.99864
     - -0.034
   * - 10
     - 3.99885
     - -0.029
   * - 15
     - 3.99898
     - -0.025
   * - 20
     - 3.99908
     - -0.023
   * - 25
     - 3.99913
     - -0.022
   * - 30
     - 3.99914
     - -0.022
   * - 35
     - 3.99910
     - -0.022
   * - 40
     - 3.99904
     - -0.024
   * - 45
     - 3.99897
     - -0.026
   * - 50
     - 3.99886
     - -0.028
   * - 55
     - 3.99872
     - -0.032
   * - 60
     - 3.99858
     - -0.035
   * - 65
     - 3.99840
     - -0.040
   * - 70
     - 3.99819
     - -0.045
   * - 75
     - 3.99795
     - -0.051
   * - 80
     - 3.99767
     - -0.058
   * - 85
     - 3.99734
     - -0.066
   * - 90
     - 3.99697
     - -0.076
   * - 95
     - 3.99653
     - -0.087
   * - 100
     - 3.99605
     - -0.099
   * - 105
     - 3.99549
     - -0.113
   * - 110
     - 3.99490
     - -0.127
   * - 115
     - 3.99426
     - -0.143
   * - 120
     - 3.99362
     - -0.159
   * - 125
     - 3.99304
     - -0.174

The worst error is -0.181 % at -40 C and the span is 0.160 %, against the stretch row's 1.5 % and the drift row's 3 %. The transistors gave -0.20 % for the stretch row at tt (drift bench, -40 and 125 C). The curve peaks near 30 C, so the first-order coefficient of the whole period is close to zero at the tt trim code. The model at 25 and 30 C reads 0.035 % below its own trim point at 27 C, because at the trim the charge current and capacitance come from codes 0 and 127 by interpolation, and in the sweep from code 68 itself.

At slow (``make model-temperature-slow``, same commit, started 07:31 UTC) the trim ended at code 126 (4.00455 MHz) and -40 C gave 3.97387 MHz (-0.653 %). At -35 C the run failed: the operating point of the core's ramp bench at code 126 did not converge (gmin and source stepping failed, "Transient op failed, timestep too small"), so the slow sweep has no other figure. The fast sweep was not run. Each takes about 40 minutes on one core.

1.10 Trim yield over mismatch draws (model)
-------------------------------------------

``make model-yield`` runs the model on the reduced extraction of the core at each corner's process at 27 C and 1.2 V, with the charge current measured at all 128 codes, and then draws 1000 mismatch samples with a fixed seed (1). Each draw shifts f at every code by the OTA offset (0.39 mV sigma at 0.4 % per mV), the two comparator thresholds (0.68 mV sigma each at 0.2 % per mV), the mirror error (0.34 % sigma, one to one) and the bias-good share (0.019 % sigma, one to one), which gives 0.421 % sigma in all. The sigmas are those of the extracted core at tt (clean-clone run of commit bb41a4a), and the sensitivities are those of the architecture (section 4.6). Each draw then runs the trim search of the logic, and it counts when the code found lies within 0.5 % of 4 MHz. The run is ``make model-yield`` on commit 7d81911 (2026-12-26, 07:03 to 07:30 UTC).

The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Process
     - f at code 0 (MHz)
     - f at code 127 (MHz)
     - Nominal code
     - Nominal error (%)
     - Draws within 0.5 %
     - Error range (%)
   * - tt
     - 3.23197
     - 4.80353
     - 68
     - +0.013
     - 100.0 %
     - -0.150 to +0.150
   * - slow
     - 2.69824
     - 4.01761
     - 126
     - +0.114
     - 98.7 %
     - -0.970 to +0.163
   * - fast
     - 3.92373
     - 5.83752
     - 6
     - -0.093
     - 100.0 %
     - -0.156 to +0.154

At slow, 13 of the 1000 draws miss. Code 127 reaches only 0.44 % above 4 MHz there, so a draw that lowers f by more than 0.96 % (2.3 sigma) ends at code 127 below the window. The model reads about 0.3 % low against the transistors (section 1.8), and the transistors' trim search at slow ends at code 125, so the real margin is likely larger than the model shows. The ten fixed-seed samples of the trim bench at slow all trimmed within 0.13 % (section 1.6).
