==================
Wentrim datasheet
==================

1. Design
=========

Wentrim is a trimmed 4 MHz RC relaxation oscillator, a hard macro on IHP SG13G2 with sg13_lv devices only, for industrial and automotive microcontrollers. A folded-cascode OTA with a PMOS input forces the reference VREF (0.25 V) across a temperature-cancelled composite resistor (rppd with rhigh) through the NMOS device XMN, so the current through the resistor is VREF / R(code). A self-biased low-voltage cascode PMOS mirror copies 0.95 of that current onto two 4.36 pF cap_cmim timing capacitors. Each capacitor ramps from 0 V until its comparator sees it cross VREF, and a reset-dominant latch then resets it and releases the other, so the period is

  T = 2 (C (VREF - V_0) / I(code) + t_d + t_latch)

and tracks R x C with the comparator and latch delays. VREF sets both the current and the threshold, so its value cancels to first order. The resistor is also the trim DAC: TRIM[4:0] bypass five binary segments of the main string, and TRIM[6:5] switch in up to three scaled copies of it in parallel.

The V-to-I core (OTA, XMN, mirror and trim resistor) is drawn and extracted. The ramp cell, the two comparators, the latch and the reference watch are schematics with estimated wire loads. A synthesisable trim search (rtl/trim_search.sv) sets the code on a tester by counting CLK over a window of a reference clock.

2. Pins
=======

The macro's pins are listed in the table below. The subcircuit is ``wentrim VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK``.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - ground and substrate
   * - VREF
     - analog input
     - 0.25 V reference through a 20 kOhm source, decoupled inside by 2 pF
   * - EN
     - digital input
     - high runs the oscillator, low stops it at zero bias after the high phase in progress
   * - TRIM[6:0]
     - digital input
     - trim code, a higher code gives a higher frequency
   * - CLK
     - digital output
     - 4 MHz clock, low while EN is low or the bias or reference is not good

3. Operating conditions
=======================

The conditions under which the characteristics of section 4 hold are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Condition
     - Value
     - Note
   * - Supply VDD
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -40 to 125 C
     - junction
   * - VREF
     - 0.25 V
     - source resistance 20 kOhm, as in every bench
   * - VREF before EN
     - settled at least 2.5 us before EN rises
     - the reference watch holds CLK low for up to 2.5 us at slow, -40 C after VREF has moved
   * - TRIM
     - static while EN is high
     - a code change while running was not simulated
   * - CLK load
     - kit buffer sg13g2_buf_4 and 20 fF
     - as in every bench

The reference must be present and settled before EN rises. A reference that ramps in after EN is held off by the reference watch only while it moves faster than the watch's trip offset over its time constant, about 24 mV/us at slow, -40 C and 108 mV/us at fast, 125 C (estimates from lone devices). In the case that the benches run, VREF rising from 0 to 0.25 V over 1 us, starting 1 us after EN, CLK is held low while VREF rises and every period after the first stays within +1.7 % (fast) of the settled one. At fast one pulse can still leave while VREF is near 50 mV, before the watch trips. A slower ramp can start CLK early with periods several percent long.

When VREF falls away while CLK runs, the watch forces CLK low within about 33 ns once VREF has fallen by its trip offset (signoff sim modes, 06:12 to 06:50 UTC on 2026-12-26), and CLK then stays low. The high phase in progress can be cut short. With the step at the phase that the modes bench uses, no period shorter than the settled one was sent (0 % at tt, slow and fast). A loss that lands in the last few tens of nanoseconds of a ramp is estimated to let one edge out up to 15 % early, and a loss slower than the watch sees is left to bias-good, which stops the clock within about 1 us.

After EN rises, the first full-swing edge comes within 1.10 us (slow) (worst corner, section 6). The first period after start-up runs 9 to 14 % short (signoff sim modes, 06:12 to 06:50 UTC on 2026-12-26), and the next two up to about 0.4 % fast while the mirror's gates settle (design failures, sections 1.14 and 1.19). From the fourth rising edge on, the frequency is within the figures of section 4. When EN falls, the high phase in progress finishes whole and CLK then stays low.

4. Electrical characteristics
=============================

The figures below come from the whole sign-off run of .ci/run on a clean clone that started at 08:36 UTC on 2026-12-26 (commit 5886daf). Every figure is on transistors with the extracted V-to-I core (the reduced copy of Magic's netlist, section 9), unless its source says model or schematic. Each corner sets process, passives, supply and temperature together, as listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors
     - Capacitors
     - VDD
     - Temperature
   * - tt
     - typical
     - typical
     - typical
     - 1.2 V
     - 27 C
   * - slow
     - ss
     - wcs
     - wcs
     - 1.08 V
     - -40 C
   * - fast
     - ff
     - bcs
     - bcs
     - 1.32 V
     - 125 C

The characteristics at each corner are listed in the table below, with the specification's limit and the source of each figure.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Frequency at the trimmed code, 27 C, 1.2 V
     - within 4 MHz +-0.5 %
     - +0.019 % (code 67)
     - +0.120 % (code 125)
     - -0.058 % (code 5)
     - transistors, extracted core
   * - Duty cycle at code 67
     - 45 to 55 %
     - 50.01 %
     - 50.00 %
     - 50.10 %
     - transistors, extracted core
   * - Frequency at code 67
     - 
     - 4.0008 MHz
     - 3.2903 MHz
     - 4.8184 MHz
     - transistors, extracted core
   * - Drift after trim, 1.08 to 1.32 V, -40 to 125 C
     - within 3 %
     - -1.10 %
     - -1.87 %
     - -1.49 %
     - transistors, extracted core
   * - Drift at 1.2 V, -40 to 125 C (stretch)
     - within 1.5 % at tt
     - -0.18 %
     - +1.12 %
     - -1.19 %
     - transistors, extracted core
   * - Supply current
     - 80 uA or less at tt
     - 64.5 uA
     - 
     - 
     - transistors, extracted core
   * - First edge after EN
     - 2 us or less
     - 0.85 us
     - 1.10 us
     - 0.56 us
     - transistors, extracted core
   * - First edge after a 10 us supply ramp
     - 2 us or less
     - 0.07 us
     - 0.28 us
     - 0.17 us
     - transistors, extracted core
   * - Loop phase margin, codes 0 and 127
     - 45 deg or more
     - 55.8 deg
     - 59.5 deg
     - 47.4 deg
     - transistors, extracted core
   * - Least saturation margin over the ramp
     - 50 mV or more at slow
     - 
     - 66.5 mV
     - 
     - transistors, extracted core
   * - Model against transistors
     - within 1 %
     - -0.39 %
     - -0.30 %
     - -0.39 %
     - model
   * - Cycle-to-cycle jitter
     - 0.1 % or less at tt
     - 0.0756 %
     - 
     - 
     - model, from .noise
   * - Comparator delay at 27 C, 1.2 V
     - 5.7 to 6.3 ns
     - 6.59 ns
     - 6.80 ns
     - 6.49 ns
     - transistors, schematic


5. Trim
=======

5.1 Trim DAC
------------

The trim code sets the charge current, and with it the frequency, in steps of about 0.3 to 0.4 %. TRIM[4:0] bypass binary segments of 1 to 16 LSB at the VSS end of the main string, and TRIM[6:5] switch in copies A, B and C (about 8.2, 7.3 and 6.5 times the main string) one quarter of the code range at a time, each trimmed by the same five bits. The current against the code and the steps are plotted below from the dac bench of the run of section 4, which steps the code once every 1.5 us through the core and reads the charge current at the end of each step.

.. image:: plots/code.png

.. image:: plots/steps.png

The steps and the codes that the trim search finds on transistors at 27 C and 1.2 V are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge current, code 0
     - Charge current, code 127
     - Smallest step
     - Largest step
     - Trimmed code
     - Error at that code
   * - tt
     - 8.086 uA
     - 12.723 uA
     - 0.3083 %
     - 0.3796 %
     - 67
     - +0.019 %
   * - slow
     - 7.214 uA
     - 11.180 uA
     - 0.3046 %
     - 0.3681 %
     - 125
     - +0.120 %
   * - fast
     - 9.052 uA
     - 14.476 uA
     - 0.3169 %
     - 0.3993 %
     - 5
     - -0.058 %


5.2 Trim search
---------------

The trim search is a synthesisable SystemVerilog module, trim_search, whose ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - tester reference clock, up to 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a search, synchronous to clk_ref
   * - osc_clk
     - input
     - the oscillator's CLK
   * - window[15:0]
     - input
     - window length in clk_ref cycles
   * - target[15:0]
     - input
     - expected oscillator count in one window
   * - trim[6:0]
     - output
     - trim code, drives TRIM
   * - done
     - output
     - search finished
   * - fail
     - output
     - the oscillator stopped or counted outside half to twice the target

The search starts at code 64 and sets the bits from the MSB down. For each bit it counts osc_clk over one window and keeps the bit while the count does not exceed the target. It then counts the final code's next neighbour up (never past 127) and keeps the code whose count is nearer the target. A resolution of 0.05 % needs a count of 2000 or more, for example a window of 512 cycles of a 1 MHz reference with a target of 2048. The counter runs in the osc_clk domain and saturates at 17 bits, its enable crosses from clk_ref through two flops, and a stopped flag returns through two flops before the count is read. A window that the oscillator never answers ends on the window timer with fail set, and so does a count below half or above twice the target. After a fail, trim returns to code 64 with done and fail both high.

The testbench runs the module in Icarus Verilog around a behavioural oscillator whose frequency follows the code at the slow, tt and fast corners. It checks the trimmed code at each corner and at both ends of the range, an oscillator stopped from the start and after bit 3, twice and under half the target, a counter overflow, a reference 25 times faster than the oscillator, and a reset in the middle of a search, and in the run of section 4 no check failed. The reset test drives every input unknown through reset, and no output bit was unknown afterwards.

The kit's stock OpenROAD flow places and routes the module at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, clk_ref at 100 MHz and osc_clk at 10 MHz, asynchronous to each other. The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Worst setup or hold slack, slow corner
     - 0 ns or more
     - 0.2613 ns (hold, active_sync stage 0 to stage 1)
   * - Worst setup or hold slack, fast corner
     - 0 ns or more
     - 0.1048 ns (hold, enable_sync stage 0 to stage 1)
   * - Routing and DRC violations
     - 0
     - 0
   * - Standard cells, without fill
     -
     - 1,867, of which 104 flops
   * - Core area
     -
     - 55,796 um2 at 42 % utilisation, die 273.6 um x 273.6 um


The crossings between the two clock domains are not timed, because the clocks are declared asynchronous. The count is read as a quasi-static value, settled before the two flops of the stopped flag have passed.

6. Start-up
===========

The first full-swing edge after EN and after a supply ramp with EN high are given in the table below. A start-up branch pulls the mirror gate until bias-good rises and is then cut off, and both capacitors are held at 0 V until then.

.. list-table::
   :header-rows: 1

   * - Corner
     - After EN
     - After a 10 us supply ramp
     - After a ramp that dwells 5 us at 0.7 V
     - After EN from any latch state
   * - tt
     - 0.85 us
     - 0.07 us
     - 0.19 us
     - 0.86 us
   * - slow
     - 1.10 us
     - 0.28 us
     - 0.05 us
     - 1.10 us
   * - fast
     - 0.56 us
     - 0.17 us
     - 0.07 us
     - 0.57 us


The start-up waveforms of the run of section 4 are plotted below (CLK and both timing capacitors, EN at 100 ns).

.. image:: plots/startup.png

7. Jitter
=========

Cycle-to-cycle jitter is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model weights each noise spectrum for the difference of two successive periods (4 sin^2(pi f T)), the charge path also for its charging window, and divides the threshold terms by the ramp slope. The parts for one half period at tt are given in the table below, from the model bench of the run of section 4.

.. list-table::
   :header-rows: 1

   * - Source
     - Per half period (ps)
     - Budget (ps)
   * - charge path, own part of output A and of output B
     - 38.7 and 38.7
     -
   * - charge path, part common to both outputs (OTA, V-to-I device, bias)
     - 64.7
     -
   * - charge path in all
     - 84.7
     - 80
   * - comparator input noise, A and B
     - 22.2 and 22.1
     - 75 for both
   * - reset kT/C, A and B
     - 9.7 and 9.6
     - 14 for both
   * - VREF on Cdec, at both crossings
     - 24.3
     - 23
   * - total
     - 94.5
     - 113

The cycle-to-cycle jitter is twice the total, 189 ps or 0.0756 % of the 249.97 ns period at code 68, against the specification's limit of 0.1 %. The charge path is over its own budget (own row charge_path_noise, pending), and the comparators are well under theirs.

8. Frequency over temperature and supply
========================================

Each corner is trimmed at 27 C and 1.2 V and then run at 1.08, 1.2 and 1.32 V and -40, 27 and 125 C. The errors against 4 MHz are plotted below (drift bench of the run of section 4; solid lines at 1.2 V, dotted at 1.08 V, dashed at 1.32 V).

.. image:: plots/drift.png

The errors at every point are listed in the table below, against 4 MHz, with each corner at its own trimmed code.

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - tt (code 67)
     - slow (code 125)
     - fast (code 5)
   * - 1.08 V
     - -40 C
     - -1.096 %
     - -1.867 %
     - -0.514 %
   * - 1.08 V
     - 27 C
     - -0.737 %
     - -0.881 %
     - -0.584 %
   * - 1.08 V
     - 125 C
     - -0.511 %
     - +0.413 %
     - -1.486 %
   * - 1.2 V
     - -40 C
     - -0.185 %
     - -0.679 %
     - +0.108 %
   * - 1.2 V
     - 27 C
     - +0.019 %
     - +0.120 %
     - -0.058 %
   * - 1.2 V
     - 125 C
     - -0.058 %
     - +1.122 %
     - -1.191 %
   * - 1.32 V
     - -40 C
     - +0.421 %
     - +0.103 %
     - +0.510 %
   * - 1.32 V
     - 27 C
     - +0.543 %
     - +0.773 %
     - +0.306 %
   * - 1.32 V
     - 125 C
     - +0.244 %
     - +1.543 %
     - -0.971 %


9. Layout
=========

The V-to-I core is drawn by a gdstk script with the kit's PCells. The mirror's input and output devices form a common-centroid array with dummies, the OTA input pair is in common centroid, and the resistor units of the trim DAC are interdigitated with dummy units at the ends. The core measures 429.9 um x 362.1 um (155,676 um2). It passes the kit's DRC with no error and LVS against the schematic of vtoi, ota, mirror and rdac with 610 devices and 17 ports (signoff/vtoi.toml, run of section 4). The macro's benches simulate Magic's extraction (capacitance only) with couplings under 1 fF grounded and equal fingers merged, which moved the settled frequency by 0.001 % against Magic's own netlist at tt and code 64.

.. image:: vtoi_layout.png

10. Mode cases
==============

The cases of the reference, the enable and the supply that the modes bench runs at every corner are listed in the table below, with the project's own limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - mode_vref_missing
     - 0 edges
     - 0
     - 0
     - 0
   * - mode_vref_late
     - within 3 %
     - +0.06
     - +0.03
     - +1.69
   * - mode_vref_lost_fast
     - -3 % or more
     - +0.00
     - +0.00
     - +0.00
   * - mode_vref_lost_stop
     - 0 edges
     - 0
     - 0
     - 0
   * - mode_en_stop
     - 45 % or more
     - 50.02
     - 50.01
     - 50.10
   * - mode_en_stop_edges
     - 0 edges
     - 0
     - 0
     - 0
   * - mode_states_first_edge
     - 2 us or less
     - 0.860
     - 1.104
     - 0.566
   * - mode_states_period
     - within 3 %
     - -1.05
     - -0.33
     - +1.78
   * - mode_dwell_first_edge
     - 2 us or less
     - 0.194
     - 0.048
     - 0.073
   * - mode_dwell_period
     - within 3 %
     - +0.009
     - -0.004
     - -0.024

Each figure is in the unit of its limit.

11. Open items
==============

The figures that miss their limit, and the cases not yet covered, stand in signoff/pending with their reasons. They are summarised in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure or case
   * - charge_path_noise
     - 84.7 to 85.1 ps per half period against 80 ps; the jitter row is met
   * - comp_delay, comp_delay_spread
     - 6.59 ns at tt against 6 ns, 6.49 to 6.80 ns at 27 C and 1.2 V against 5.7 to 6.3 ns
   * - comparator fault
     - the planted comparator fault cannot be caught while its row fails without it
   * - reference watch
     - slow reference ramps and a loss late in a ramp (W1, W2 of the design review), one early pulse at fast while VREF ramps in
   * - crossings
     - the OTA cascode at 125 C, the mirror cascode at sf, -40 C, two runs at fs, 125 C, 1.08 V without a figure (schematic, before the core was drawn)
   * - latch priming
     - no bench yet shows whether priming the latch on running_bar alone makes a runt pulse
