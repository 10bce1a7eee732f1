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
