=======================
Wentrim design review
=======================

1. Findings
===========

The plan was read against the specification by reviewers with no part in it, and a second reading added four cases (R1 to R4). Each finding below gives the failing case, its severity, the fix in the design and the bench or run that covers it. Bench names refer to signoff/wentrim.toml, and a row marked own is a row of that configuration outside the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A 7-bit series DAC with steps of 0.4 % or less spans 1.508, while the slow and fast corners need about 1.53.
     - serious
     - A scaled copy of the string switched in parallel with it, since the review of the first cut three thermometer copies on TRIM[6:5] (section 3).
     - dac at every corner (steps where a copy switches printed), trim at slow and fast
   * - B2
     - rsil and rppd have the same sign of temperature coefficient, so no series ratio cancels.
     - serious
     - rppd with rhigh, rhigh about 8 % of R at code 63.
     - drift, drift_temp_stretch
   * - B3
     - At 1 pF and 2 uA the mirror noise alone gives 0.13 % cycle-to-cycle jitter.
     - serious
     - C x VREF of about 1.2 pC (4.36 pF and the parasitics of the ramp node at 0.25 V), comparator noise budget 0.15 mV since the review of the first cut (C3 in section 2).
     - own row comp_noise; jitter (model, from .noise)
   * - B4
     - A 2 ns comparator delay is out of reach at a 2 mV/ns ramp.
     - serious
     - Delay budget 6 ns, ss to ff spread 0.6 ns at 27 C. The comparator trips early by a fixed input offset from its pair's width ratio (C6 in section 2).
     - own rows comp_delay and comp_delay_spread, comp bench at the slopes of codes 0, 64 and 127
   * - B5
     - The largest step passes 0.4 % at fast, 125 C, and small rppd units break carry steps.
     - serious
     - Largest step 0.37 % at tt, rppd units of 2 um x 11 um, LSB built from 16 units in parallel.
     - dac at fast, step_max_mismatch
   * - B6
     - A plain SR latch can lock with both capacitors charging after a slow supply ramp.
     - serious
     - Reset-dominant latch: both comparators high resets both capacitors and returns to the stop state.
     - latch bench (own row latch_errors), powerup
   * - B7
     - A missing or late reference makes a clock 20 to 50 times too fast.
     - serious
     - Bias-good from a 1/96 copy of the V-to-I device (twelve of its fingers in series), so start-up current never counts; CLK held low until the copy is above its threshold. A reference watch at the top level also holds CLK low while VREF moves (section 4). Slower ramps and a loss late in a ramp are still open (section 4, W1 and W2).
     - modes bench (own rows mode_vref_missing, mode_vref_late, mode_vref_lost_fast, mode_vref_lost_stop)
   * - B8
     - The trim search hangs or reports success with a stopped oscillator.
     - serious
     - Fail output, clk_ref timeout, synchronised stopped flag, saturating counter, no code past 127, counts outside half to twice the target rejected (rtl/trim_search.sv).
     - logic_bench (cases: oscillator stopped from the start and after bit 3, twice and under half the target, counter overflow, clk_ref 25 times faster than osc_clk, reset in mid-search), logic_reset, and the planted fault count_wraps
   * - B9
     - A 0.2 % mirror match target breaks the headroom or the start-up.
     - serious
     - Mirror devices of 10 um per finger at L = 1 um, no 0.2 % target.
     - headroom at slow, startup at every corner
   * - M1
     - Long off devices leak eight times more than minimum-length ones at ff, 125 C.
     - minor
     - Minimum-length reset and start-up cut-off switches; the long start-up limiter has a series cut-off.
     - drift at fast
   * - M2
     - EN falling just after a rising edge sends a runt pulse.
     - minor
     - RUN = EN or CLK keeps the biases on until the high phase ends.
     - modes bench (own row mode_en_stop)
   * - M3
     - Switches away from the grounded end lose drive, and the largest need over 100 um.
     - minor
     - Segments ordered LSB first from VSS, equal Ron share for every switch, 9 um fingers.
     - dac at slow
   * - M4
     - The temperature cancellation holds only near the tt code.
     - minor
     - Drift budget at the corner codes.
     - drift at slow and fast at their trimmed codes
   * - M5
     - The CPU time of CI was not tallied.
     - minor
     - One whole-circuit transient timed and the tally kept in the README.
     - README, section 5
   * - M6
     - A reset switch carries the charge current while on, so each ramp starts at I x Ron.
     - minor
     - 10 um reset switches, 70 Ohm at ss, -40 C, 0.8 mV at 11 uA.
     - osc
   * - R1
     - All rhigh sits in the fixed part, so the 63 to 64 step moves with corner and could reverse at fast.
     - serious
     - The copy string carries its own larger rhigh share (14 % at code 0, three 1 um x 3.7 um units), set so that the step is alike at slow and fast.
     - dac at every corner (step 63 to 64 printed)
   * - R2
     - The trim range has no allowance for offsets or mirror error.
     - serious
     - Trim DAC in quarters, range about 1.58 at tt against an R x C spread of 1.517 (section 3, and D1 in section 2).
     - trim at slow and fast; trim with 10 samples at slow and fast (recorded)
   * - R3
     - EN low removes the bias that the glitch-free stop needs to finish the high phase.
     - serious
     - The latch drives RUN = EN or CLK, and every bias enable and capacitor hold follows RUN.
     - modes bench (own row mode_en_stop)
   * - R4
     - The headroom bench at the tt code hides the loss at the highest current.
     - serious
     - The headroom bench runs at codes 0 and 127 at the slow corner and reports the least margin.
     - headroom

2. Review of the first cut
==========================

The first cut was simulated at conditions that CI does not use, and its mismatch, noise and delay spread were measured against the trim margins. A second reader then recomputed the revised budgets of the plan by hand. The findings of both readings (C1 to C6 and D1 to D5) are listed in the table below, with the fix in the design and the row or recorded run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Fifteen mismatch draws at tt and code 64 spread the frequency by 3.1 % sigma. Each comparator's threshold had about 8 mV sigma, set by its 1 um x 0.5 um NMOS loads and second stage behind a first-stage gain of 1.5, and the OTA offset about 3.5 mV, while the corners trim with 0.06 and 0.12 % to spare.
     - serious
     - Offset budget of the architecture (section 4.6). The OTA input pair is 80 um x 2 um with 6 um x 16 um sinks, the mirror input device 200 um x 2 um, and the comparator has an input pair of seven and nine 6 um x 1 um fingers, a resistor-set first-stage gain of 5.2 and 8 um x 16 um common-mode loads. The trim range is widened (C5, D1).
     - own rows freq_spread_mismatch, vtoi_offset, vtoi_mirror_error, vtoi_bg_share and comp_threshold at tt, 10 samples; trim with 10 samples at slow and fast (recorded)
   * - C2
     - The step from code 63 to 64 is 0.51 to 0.58 % at 125 C and 1.08 V, because it carries the summed on-resistance of all six main switches.
     - serious
     - Trim DAC in quarters with one enable path for each copy and each copy's always-on switch share scaled with it (section 3, Q2).
     - own rows step_max_supply_temp and step_min_supply_temp at every corner over -40 and 125 C and 1.08 and 1.32 V
   * - C3
     - The jitter estimate is 0.13 % cycle-to-cycle. The comparator's 301 uV gives about 0.107 %, and the charge path about 0.076 %, 70 % of it common to both outputs.
     - serious
     - Jitter budget of the architecture (section 4.5). The redesigned comparator gives 65 uV at tt. The charge path still gives 84.5 ps against 80 ps, because a filter on the mirror gates did not yet settle inside the start-up time (signoff/pending).
     - own rows comp_noise and charge_path_noise at tt; noise per source recorded
   * - C4
     - The bias-good copy, one 4 um finger beside XMN's four 10 um fingers, takes 5.05 % of I_R at -40 C and 6.32 % at 125 C, about -80 ppm/K on the frequency.
     - serious
     - XMNS is twelve fingers like XMN's in series, 1/96 of its current (1.03 % of I_R), and the rhigh shares are set again.
     - own row vtoi_bg_share; drift at every corner
   * - C5
     - In ten samples the largest step was 0.398 % and the smallest 0.111 %, with no margin.
     - serious
     - Boundary steps near 0.31 % by the copy ratios, the 16L and 8L segments built from several units, and larger rhigh units (section 3, Q1).
     - step_max_mismatch and step_min_mismatch (locked), with the margin recorded
   * - C6
     - The comparator delay differs by 2.1 ns between ss and ff at 27 C and 1.2 V, about 1.7 % of the trim range, and the comparator bench's stand-in ramp hid about 1 ns of delay seen in the whole circuit.
     - serious
     - Comparator redesign with C1 and C3. The comp bench uses the real ramp cell, both comparators and the latch with the macro's wire loads.
     - own rows comp_delay and comp_delay_spread at tt, slow and fast, 27 C and 1.2 V
   * - D1
     - The range left at each end was overstated, because the range of 1.54 in the plan holds no switch resistance.
     - serious
     - Trim DAC in quarters, range about 1.58 at tt with near-uniform steps (section 3).
     - trim_reach (locked); trim with 10 samples at slow and fast (recorded)
   * - D2
     - A step window of 0.13 to 0.37 % cannot hold with a nominal largest step of 0.38 %.
     - minor
     - The window for ten samples is 0.12 to 0.39 %, with the nominal largest step at 0.38 %.
     - step_max_mismatch and step_min_mismatch (locked), with the margin recorded
   * - D3
     - The charge-path target of 62 ps was below its own floor of about 72 ps, reset kT/C is 14 ps and not 28, and the reference noise on its decoupling capacitor was missing.
     - minor
     - 80 ps for the charge path with the mirror gate filtered inside the start-up time, 113 ps in all for each half period.
     - own row charge_path_noise; noise per source recorded
   * - D4
     - The mirror and the bias-good copy were under-budgeted, at 0.64 % and 0.34 % sigma in ten draws.
     - serious
     - Mirror budget 0.4 % and a copy share of about 1 %, 0.55 % on the frequency in all (C1, C4).
     - own rows vtoi_mirror_error, vtoi_bg_share and freq_spread_mismatch; first_edge at slow
   * - D5
     - With rhigh in the main string's fixed part only, the 63 to 64 step moves with rhigh against rppd.
     - serious
     - Each copy carries its own rhigh share, set with the main string's (section 3, Q3).
     - own dac step rows at every corner over -40 and 125 C and 1.08 and 1.32 V
   * - C7
     - Results: freq_spread_mismatch read 0.225 % on the reduced extraction, below the core's own 0.37 % share, and was called met.
     - minor
     - Both netlists' figures stated, 0.602 % on the schematic; row not taken as met.
     - freq_spread_mismatch (Records, section 1.7)

3. Review of the quarter trim DAC
=================================

The trim DAC was changed from halves to quarters to widen its range (section 2, C1 and D1). Before it was built, the new structure was read against the specification and the plan by a reviewer with no part in it. TRIM[4:0] drive five binary segments in every string, and TRIM[6:5] switch three thermometer copies (A, B and C, about 8.21, 7.32 and 6.52 times the main string) in parallel with the main string, so that each quarter divides R by about 1.1218. The reviewer found the ranges sound (1.578 at tt, 1.571 at slow and 1.588 at fast, with RC_fast(0) / RC_slow(127) of 1.031), the nominal steps within 0.341 to 0.380 % at tt, the largest at 0.394 % (fast, 125 C, code 126) and the smallest at 0.330 % (slow, -40 C), the second pole at VR above 80 MHz, and the leakage small. The faults found are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With a 16L segment of one unit, boundary steps of 0.020 to 0.024 % sigma and small rhigh units (2.1 % sigma), one of ten mismatch samples breaks 0.39 % in about 94 % of populations.
     - serious
     - Boundary steps set near 0.31 % by the copy ratios, the 16L segment built from four units (two in series, two in parallel) and the 8L from eight, rhigh about 100 um² in the main string and about 90 um² in each copy, for an estimated 0.015 to 0.035 chance that one of ten samples misses.
     - step_max_mismatch and step_min_mismatch (locked), 10 samples at tt
   * - Q2
     - Switch on-resistance still moves the boundary steps (about 0.105 times the change of the summed on-resistance over F), with on-resistance at 1.34 to 1.55 times nominal at 125 C and 1.08 V and 0.78 to 0.82 times at -40 C and 1.32 V. Copy A's enable was a parallel pair and copy C's a series pair, so their changes differ.
     - serious
     - One enable path for each copy, decoded from the block's own inverters and placed at the VSS end, and each copy's always-on switch share of its fixed part at 2.09, 2.33 and 2.61 times the main string's, which holds every boundary step within 0.360 to 0.365 %.
     - own dac step rows at every corner with 125 C and 1.08 V, and -40 C and 1.32 V
   * - Q3
     - The copies' rhigh shares were not given.
     - minor
     - Copy A 1.87 h at code 0 (2.09 h of its fixed part), copy B 2.09 h, copy C 2.33 h (2.33 h and 2.61 h of their fixed parts), each within 0.1 h, where h is rhigh's share of the main string's fixed part.
     - own dac step rows at -40 and 125 C
   * - Q4
     - TRIM driven from outside the block gives the bypass and through gates a supply other than rdac's own.
     - minor
     - TRIM is buffered inside rdac, which gets a VDD port.
     - dac bench at 1.08 and 1.32 V

An enable at the VSS end lets a disabled copy float at VR, where the gate leakage of its switches flows into VR (failure 1.1 of the design failures). Each disabled copy is therefore held at VSS.

4. Review of the reference watch
================================

Two mode cases of finding B7 still failed with bias-good alone, because the charge current lags VREF by up to a microsecond: a reference ramping in after EN (periods up to 39.5 % long at fast) and a reference lost while running (periods up to 78.4 % short at slow). The reference watch (refwatch in the top level) compares VREF with a copy of itself through 500 kOhm and 1 pF, and clears bias-good into the latch while the two differ by more than a built-in trip offset. Before it was merged, the change was read against the specification and the plan by a reviewer with no part in it, who ran lone kit devices and pairs but not the block. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The watch sees only slopes above its trip offset over its time constant, about 24 mV/us at slow, -40 C and 108 mV/us at fast, 125 C. A reference that ramps in over 3 us at fast starts the clock near 0.1 V with half periods estimated 5 to 14 % long, and a slow loss is left to bias-good.
     - serious
     - None in this version. The datasheet asks for VREF settled before EN and states the slopes that the watch sees.
     - not covered; listed in signoff/pending (refwatch_slow_ramps)
   * - W2
     - The comparator threshold falls with VREF at once, and the watch trips only after VREF has fallen by its trip offset, so a loss in the last 13 to 36 ns of a ramp is estimated to let one edge out 9 to 15 % early.
     - serious
     - None in this version. A series resistor between the VREF pin and the threshold node, with the watch comparing the two, was suggested.
     - mode_vref_lost_fast at one step phase only; listed in signoff/pending (refwatch_loss_phase)
   * - W3
     - With VREF switched on together with EN, the rising detector holds the clock for up to about 2.5 us at slow, -40 C, past the 2 us first-edge row.
     - minor
     - Operating condition in the datasheet: VREF applied at least 2.5 us before EN.
     - startup bench (VREF present before EN)
   * - W4
     - The new nodes had no estimated wire loads.
     - minor
     - Wire loads on the slow copy, both detector outputs and the gate node.
     - every whole-circuit bench
   * - W5
     - The detectors' pull-ups from PB sit in triode at rest and could fail the saturation row if counted as mirror devices.
     - minor
     - None needed: the saturation row reads the OTA, V-to-I and mirror devices of the drawn core only.
     - headroom
   * - W6
     - The comments gave a time constant of 300 to 730 ns and a trip offset of 18 mV at -40 C, against 290 to 850 ns and 20 mV from lone devices.
     - minor
     - Comments set to the measured figures.
     - none (comments)

The fast corner also showed one CLK pulse at 1.25 us in the late-reference case, while VREF was near 50 mV and before the rising detector tripped (listed in signoff/pending as vref_late_early_pulse).
