=========================
Wentrim design failures
=========================

1. Failures and fixes
=====================

Each failure met while the first cut was built is listed below with its cause and fix.

1.1 Floating copy string leaked into VR
---------------------------------------

With the TRIM6 switch at the VSS end of the copy string, a disabled copy floated at VR. Gate leakage of the copy's segment switches (about 14 nA at ff, 125 C, 1.32 V) then flowed up through the copy into VR, and it changed with TRIM0, so the lower-half steps at fast alternated between 0.25 % and 0.41 %. The TRIM6 switch now sits at the VR end, so a disabled copy rests at VSS and its leakage goes to ground.

1.2 Bias-good counted the start-up current
------------------------------------------

A PMOS copy of the mirror cannot tell the start-up current from I_R, so with VREF missing the start-up current alone raised bias-good. Bias-good now comes from XMNS, a copy of the V-to-I device that carries only current through the trim resistor (twelve of its fingers in series, 1/96 of its current since the review of the first cut). Its drain feeds a PMOS diode and copy, so XMNS stays saturated and its share of I_R does not move with the detector state. In the first version XMNS worked into a pull-up and sat in triode, where it took a varying 4 % of I_R.

1.3 Bias-good glitch on enable
------------------------------

The 100 um long sink of the bias-good detector first had its gate on RUN. When RUN rose, its channel charge kicked the detector node high and one clock edge left the macro before the bias was good. The sink gate is now tied to VDD, and 100 fF on the detector node delays bias-good until the copy current is steady.

1.4 Mirror cascode headroom at low current
------------------------------------------

At the slow corner and code 0 the mirror main device XM1 had only 22 to 28 mV of margin, because the cascode XM2 needed as much Vsg as XM1 and the cascode resistor drop falls with the current. XM2 (and its copies) now have their own wells, use the lowest-threshold length of 0.5 um and run at half the current density. The cascode resistor is 14.5 kOhm. The headroom bench gives 56.4 mV at code 0 and 87.5 mV at code 127 (signoff run, slow, schematic).

1.5 ngspice stopped on a too-small timestep
-------------------------------------------

About one whole-circuit transient in four stopped with "timestep too small" at the VREF node, at any code and corner and with an ideal source resistor as well. Without the decoupling capacitor no run failed. With trtol=1 in the oscillator rig, 24 of 24 trial runs at tt, slow and fast completed, where 6 of 24 had failed before. A run that still stops is reported as a failed check.

1.6 Measures with param in a control section
--------------------------------------------

A .meas line with param= fails to insert its number when the deck runs from a .control section, so every derived figure read "failed". The decks now measure inside .control and derive figures with let.

1.7 Comparator delay with wire loads
------------------------------------

The comparator's second and third stages run at 2 uA, so each femtofarad on their nodes costs about 0.15 ns. A first estimate of 2 fF on every internal net raised the delay at tt and code 64 from 5.38 to 6.00 ns, past the 6 ns budget. The estimate now follows the geometry of a compact layout, about 1 fF for a net under 10 um of Metal1 and 3 fF on the tail, which gives 5.68 ns (signoff sim comp, tt). The drawn comparator must confirm it, and a faster second stage is the fix if it does not.

1.8 Comparator fired ahead of the crossing at ff, 125 C
-------------------------------------------------------

The third stage trips a fixed current step before the second stage's balance, and that step reaches the input divided by the gain of the first two stages. The second stage's load was rhigh (-2300 ppm/K), so its gain fell from 1.36 at tt to 0.58 at ff and 125 C, and the early trip grew from 7.6 to 32 mV. That is more than the comparator's lag times the ramp slope, so at the slope of code 0 the output switched before the ramp reached VREF. The load is now rppd, which tracks the first-stage gain resistors, the third-stage step is smaller, and the early trip that offsets the delay comes from the input pair's width ratio of 9 to 7, which does not depend on the gain behind it. The code-0 delay at ff, 125 C and 1.32 V is 4.64 ns (signoff sim comp at fast).

1.9 Noise bench held the comparator off balance
-----------------------------------------------

The .noise copy of the comparator is held near its trip point by a slow bench loop. With a loop gain of 0.02 the third stage settled about 50 times the comparator's static offset away from VDD/2, at 1.14 V, where the small-signal gain to it is 11 instead of 372, so the input-referred noise read 215 uV instead of 65 uV. The loop gain is now 1, which leaves the third stage within 15 mV of VDD/2. The loop's corner is far below 1 kHz, so it does not shape the noise band.

1.10 Slow corner out of trim range after the mirror resize
----------------------------------------------------------

The mirror was resized for matching with twenty input fingers and nineteen in each output, so that the three devices share one common-centroid array. Each charge current became 0.95 of I_R, and every frequency fell by about 5 %. The trim search at 27 C and 1.2 V then ended at code 127 with -3.17 % at slow, and at -2.90 to -4.37 % in all nine finished mismatch samples there, while the fast corner trimmed at code 18 (signoff sim trim at slow and fast with ten samples). The timing capacitors are now 4.36 pF (53.83 um square) in place of 4.59 pF, which moves every frequency up by about 4.6 %. At 27 C and 1.2 V the trim search then ends at code 124 (+0.12 %) at slow, code 66 (-0.01 %) at tt and code 4 (+0.12 %) at fast (signoff sim trim at tt, slow and fast), so each end keeps three or four codes, about 1 %.

1.11 Operating point stalled with the copies of the trim DAC switched in
-------------------------------------------------------------------------

With the quarter trim DAC, a whole-circuit run at tt and code 96 spent more than ten minutes in gmin stepping before its transient, after ngspice reported a singular matrix at nodes inside the fixed part of copy B. The loop bench at slow failed the same way and fell back to a transient operating point in the state with no current, so it measured no loop gain. Every run of the sign-off configurations now adds a 1 TOhm shunt from each node to ground (rshunt, 1 pA at 1 V), and the same run then takes 15 s. The loop bench also starts its operating point with VR and the feedback input at 0.25 V.

1.12 Comparator bench slope and bias fixed by constants
-------------------------------------------------------

The comp bench set its charge currents as the slope times 4.7 pF, and its comparator bias at the charge current itself. When the timing capacitors became 4.36 pF, the code-64 slope rose from about 1.98 to 2.08 mV/ns, and because the comparator trips a fixed 8 mV early its delay rose to 6.15 ns at tt against 6.0 ns. The bias was also 5 % low, because the comparators copy I_R and each charge current is 19/20 of I_R. The bench now measures the slope on the real ramp node and scales its currents in two passes to 2.1 mV/ns, and it biases the comparators at 20/19 of the charge current. At that bias a comparator drew 12.4 uA against its 12 uA budget, so its tail is seven PB units instead of eight, and XM2 is 54.99 um instead of 54 um to restore the early trip.

1.13 Charge buses coupled into the timing capacitors
----------------------------------------------------

In the first drawn core the mirror's IA and IB buses ran 0.4 um apart, and their extracted wiring (76 and 71 fF, 31 fF of it between the two buses) added to the 4.36 pF timing capacitors. On the extracted core the frequency at code 66 and tt fell by 1.7 %, and the trim search at slow went to code 126 and ended at -0.73 % when it ran out of time (signoff sim osc and trim on Magic's netlist, runs between 00:50 and 01:35 UTC on 2026-12-26). The buses are now 1.6 um apart, which leaves 55.5 and 50.4 fF. In the clean-clone run of 02:57 UTC the slow corner trims at code 125 (+0.103 %).

1.14 Frequency read before the mirror had settled
-------------------------------------------------

The trim search and the osc bench took the period over three cycles from the second rising edge of CLK. On the extracted core at tt and code 64 the cycles after start-up run at 4.017, 3.979, 3.977 and 3.976 MHz (trim search at tt, 02:19 UTC on 2026-12-26), so that window read 0.38 % fast, more than a trim step. Both now skip three edges, which reads within 0.01 % of the settled frequency, and the trim transient is 3.0 us long.

1.15 Extracted core too slow for the whole-circuit benches
----------------------------------------------------------

Magic's extraction of vtoi has a device for each finger, the shorted dummies and about 8,700 coupling capacitors, and a 2.8 us whole-circuit transient on it took about 5 minutes against 1 minute on the schematic, so the trim search at slow passed its 30-minute limit. The macro's benches now use a reduced copy (layout/reduce.py): couplings under 1 fF are grounded at both ends, dummies are dropped and equal fingers are merged with m. That run takes about 1 minute and its settled frequency at tt and code 64 is within 0.001 % of Magic's netlist (the code-64 deck of the trim search run on both netlists, 02:30 to 02:37 UTC on 2026-12-26). A first version merged the fingers with ng, and the model then read 0.3 % higher. The locked row of the drawn core runs on Magic's own netlist.

1.16 Loop and drift runs at slow on the extracted core
------------------------------------------------------

In the clean-clone run of 02:57 UTC on 2026-12-26 on the extracted core, two runs at slow gave no figure. The loop bench's operating point settled in the self-biased state with no current at both codes (loop gain -156 dB), although VR and the feedback node started at 0.25 V. Starting PB at 0.5 V as well keeps it in the running state, with 59.5 to 64.1 deg at slow and unchanged figures at tt and fast (signoff sim loop, 04:00 UTC). The drift search stopped at 1.32 V and -40 C on a too-small timestep at VREF. That run goes through with half the maximum step (4.0030 MHz) or with trapezoidal integration (4.0030 MHz), so a whole-circuit run that stops this way is run once more with a 0.5 ns maximum step. The drift search at slow then gives -1.88 % (signoff sim drift at slow, 04:05 UTC). The cause at VREF was not found.

1.17 Clock ran while VREF ramped in or fell away
------------------------------------------------

Bias-good reads the current through the trim resistor, and that current follows VREF only as fast as the V-to-I loop and the self-biased mirror allow. With VREF ramped from 0 to 0.25 V over 1 us, starting 1 us after EN, bias-good asserted at about 40 % of VREF and each ramp then raced a rising threshold, so the periods ran up to 39.5 % long at fast. With VREF stepped to 0 V while running, VREF fell with the 40 ns of the 20 kOhm source and Cdec, but at slow the charge current did not move for about 900 ns and bias-good fell only 1 us after the step. The thresholds sank under the ramps, so the periods ran up to 78.4 % short until both comparators read high and the latch stopped. These figures come from single-case runs of the two decks on the reduced extraction at 05:55 to 06:01 UTC on 2026-12-26 (settled periods 306.69 ns at slow and 209.50 ns at fast).

A filter in the threshold path cannot mend the lost case. The threshold would have to hold within 3 % for the 1 us that the current takes to fall, which needs a time constant over 30 us, and such a filter would let the threshold trail a rising VREF by far more than the late case allows. The top level now contains a reference watch (refwatch in spice/wentrim.spice) that leaves the drawn core and the threshold path as they were. It compares VREF with a copy of itself through 500 kOhm and 1 pF, in two detectors whose input pairs are sized 2 to 1, and clears bias-good at the latch while VREF is more than about n UT ln 2 (18 mV at -40 C, 31 mV at 125 C) below or above the copy. A falling VREF forces CLK low within 33 ns of the step, before the next rising edge, and the high phase in progress can be cut short. A rising VREF holds CLK until the copy has caught up, which in the late case is 0.35, 0.94 and 1.83 us after the end of the ramp at fast, tt and slow.

The results of the modes bench with the watch are given in the table below (signoff sim modes at tt, slow and fast, 06:12 to 06:50 UTC on 2026-12-26).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - mode_vref_late
     - within 3 %
     - +0.057 %
     - +0.033 %
     - +1.595 %
   * - mode_vref_lost_fast
     - -3 % or more
     - 0 %
     - 0 %
     - 0 %
   * - mode_vref_lost_stop
     - 0 edges
     - 0
     - 0
     - 0
   * - mode_vref_missing
     - 0 edges
     - 0
     - 0
     - 0
   * - mode_en_stop
     - 45 % or more
     - 50.02 %
     - 50.01 %
     - 50.10 %
   * - mode_states_first_edge
     - 2 us or less
     - 0.859 us
     - 1.103 us
     - 0.566 us
   * - mode_states_period
     - within 3 %
     - -1.052 %
     - -0.334 %
     - +1.788 %
   * - mode_dwell_first_edge
     - 2 us or less
     - 0.194 us
     - 0.047 us
     - 0.073 us
   * - mode_dwell_period
     - within 3 %
     - +0.009 %
     - -0.004 %
     - -0.025 %

The watch draws about 2 uA, and the supply current at tt is 64.5 uA (signoff sim supply at tt, 07:14 UTC). The threshold path is untouched, and the settled period of the same deck moved from 306.69 to 306.64 ns at slow and from 209.50 to 209.46 ns at fast, so the frequency rose by about 0.02 %. The osc bench gives 4.0008 MHz at code 67 and tt with duty cycles of 50.00 to 50.10 %, and its ten mismatch samples at tt spread by 0.225 % sigma/mean (signoff sim osc, 06:56 to 07:12 UTC, stopped before its samples at slow and fast had run). The startup bench gives 0.85, 1.10 and 0.56 us at tt, slow and fast, and the latch bench is unchanged with 0 errors at every corner (runs of 06:50 to 06:55 UTC).

CLK still leaves one pulse at fast in the late case. At 125 C the core's bias-good rests at mid-rail while VREF is near 0 V, and the comparators' fault path alone holds the latch. When VREF has risen to about 50 mV the fault path lets go before the rising detector has tripped, so one pulse leaves at 1.25 us and the clock then waits until 2.35 us. The bench leaves the first period out, so the row does not see that pulse.

1.18 Reference watch with single-stage detectors
------------------------------------------------

The first version of the watch had single-stage detectors, each a PMOS pair into an NMOS mirror with an inverter behind it. The falling detector stopped CLK about 30 ns after the step at slow, with no period after the step shorter than the settled one. The rising detector failed at fast. A PMOS pair with its inputs near 0.1 V cannot pull its output above its own tail, about 0.4 V at 125 C, so the output never reached the inverter threshold. CLK started at 1.25 us, while VREF was at 0.05 V, and the worst period error was -46.1 % (single-case run of the late case at fast, 06:05 UTC on 2026-12-26). Each detector now has a second stage, an NMOS copy of the mirror diode against half a PB unit, which swings from rail to rail.

1.19 Start-up period counted in the lost-reference case
-------------------------------------------------------

The lost-reference case took the shortest of all periods, including those that ended before VREF stepped to 0 V at 1.5 us. The first period after start-up runs 9 to 14 % short on its own (278.6 against 306.7 ns at slow, 180.3 against 209.5 ns at fast). Once the watch stopped CLK without a short period after the step, the case therefore read -9.2 % at slow and -14.0 % at fast from a period that ended before the step (single-case runs at 06:06 and 06:09 UTC on 2026-12-26). The row judges the periods after the step, so the case now counts only periods that end after it, and a period across the step still counts. The other mode cases already leave the first period out.

1.20 Comparator bench biased from an old copy of the mirror
-----------------------------------------------------------

The comp bench makes the comparators' tail bias PB from its own copy of the mirror's input branch. That copy still had the input device of an earlier mirror (100 um x 1 um in ten fingers, XRB 56 um), while the mirror has 200 um x 2 um in twenty fingers and XRB 62 um. At the same current the shorter device gave a lower PB, which biased the comparators about 16 % higher than the macro does, so the bench read 5.93 ns of delay at tt and 11.28 uA. The model's timing bench, which copies the real branch, showed the gap (6.6 ns at tt against 6.38 ns in a whole-circuit run). With the copy corrected, the comp bench reads 6.59 ns at tt, 6.49 to 6.80 ns over the three processes at 27 C and 1.2 V, 9.68 uA and 71.4 uV of noise (signoff sim comp at tt, slow and fast, 07:52 to 08:09 UTC on 2026-12-26). The delay rows comp_delay and comp_delay_spread are therefore unmet and stand in signoff/pending. The whole-circuit rows were never affected, because the macro always biased its comparators from the real mirror. The planted comparator fault aims at comp_delay_spread, which now fails without it, so the fault is listed as a miss until the comparator is redesigned, and a capacitor fault (ramp_cap_short) moves the model's figures instead.

1.21 OpenROAD flow raced under the project's make -j
----------------------------------------------------

The flow bench ran cleanly by hand and through signoff sim, but in the clean-clone run of 07:29 UTC on 2026-12-26 (commit f559d11) it stopped at once on "No rule to make target 2_1_floorplan.sdc". `make check` runs the two sign-off configurations with make -j 2, and the job flags in MAKEFLAGS passed through sign-off to the flow's own make, which then ran its targets in parallel. Some of the flow's results are written as a side effect of another target and have no rule of their own, so a parallel make stops on them. The flow script now starts the flow without MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES. Under a make -j 2 parent the old script stopped on the same message within a minute, and the new one ran on into routing.

1.22 Frequency spread given below the core's own share
------------------------------------------------------

The README gave the mismatch spread of the frequency as 0.225 % sigma at code 67 against the 0.6 % limit, the reading of own row freq_spread_mismatch on the reduced extraction of the core in the clean-clone run of 08:36 UTC on 2026-12-26 (commit 5886daf). In the same run the core's own offset and mirror rows give about 0.37 % by themselves, and the osc bench on the schematic of the core read 0.602 % (Records, section 1.7). The cause was a whole-circuit reading stated without a check against the shares of its blocks. The README now gives both readings and does not take the row as met on the lower one. Why the reduced extraction reads below the core's share is not yet found.
