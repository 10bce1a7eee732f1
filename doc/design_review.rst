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
     - TRIM6 switches a scaled copy of the string in parallel with it (section 4.2 of the architecture).
     - dac at every corner (codes 62 to 65 and 119 to 127 printed), trim at slow and fast
   * - B2
     - rsil and rppd have the same sign of temperature coefficient, so no series ratio cancels.
     - serious
     - rppd with rhigh, rhigh about 8 % of R at code 63.
     - drift, drift_temp_stretch
   * - B3
     - At 1 pF and 2 uA the mirror noise alone gives 0.13 % cycle-to-cycle jitter.
     - serious
     - C x VREF of 1.2 pC (4.6 pF and 0.35 pF of parasitics at 0.25 V), comparator noise budget 0.12 mV. The comparator reaches 301 uV so far, listed in signoff/pending.
     - comparator bench noise figure; the model's jitter row is pending with the model
   * - B4
     - A 2 ns comparator delay is out of reach at a 2 mV/ns ramp.
     - serious
     - Delay budget 6 ns, ss to ff spread 0.6 ns at 27 C.
     - comp bench at the slopes of codes 0, 64 and 127, at every corner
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
     - Bias-good from a 1/96 copy of the V-to-I device (twelve of its fingers in series), so start-up current never counts; CLK held low until the copy is above its threshold. A missing reference is handled. A reference that ramps in or decays within a few periods still gives short or long periods, and both rows stand in signoff/pending.
     - modes bench (own rows mode_vref_missing, mode_vref_late, mode_vref_lost_fast, mode_vref_lost_stop)
   * - B8
     - The trim search hangs or reports success with a stopped oscillator.
     - serious
     - Fail output, clk_ref timeout, synchronised stopped flag, saturating counter.
     - the logic bench, not built yet (pending)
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
     - Still open: the range R(0) / R(127) is 1.505 to 1.536 against an R x C spread of 1.517, and the capacitor is set so that both ends reach 4 MHz with about 0.6 % to spare. Listed in signoff/pending.
     - trim at slow and fast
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
