==========================
Wentrim design-review runs
==========================

1. Runs
=======

The runs below cover the design-review findings that ask for a recorded figure rather than a row. All are on the schematic with the kit's models. A run named signoff run is the whole run ``signoff run signoff/wentrim.toml``, and a run named signoff sim is ``signoff sim signoff/wentrim.toml BENCH --corner CORNERS``.

1.1 R x C spread (B1, D1)
-------------------------

The rcspread bench measures the trim resistor at codes 0 and 127 with VR held at 0.25 V, and one timing capacitor with its reset switch and wiring by an AC run at 1 MHz. Each corner runs at its own temperature. The figures come from signoff sim rcspread at tt, slow and fast on the quarter trim DAC.

.. list-table::
   :header-rows: 1

   * - Corner
     - C (pF)
     - R code 0 (kOhm)
     - R code 127 (kOhm)
     - R x C code 0 (ns)
     - R x C code 127 (ns)
   * - tt
     - 4.629
     - 29.182
     - 18.529
     - 135.08
     - 85.77
   * - slow
     - 5.089
     - 32.665
     - 21.053
     - 166.23
     - 107.14
   * - fast
     - 4.172
     - 26.139
     - 16.364
     - 109.05
     - 68.27

The trim range R(0) / R(127) is 1.575 at tt, 1.552 at slow and 1.597 at fast, against 1.505 to 1.536 with halves. The R x C reach of the slow corner at code 127 and of the fast corner at code 0 overlap by 1.8 % (107.14 against 109.05 ns), which is the room left for the comparator and latch delays, their spread and mismatch at the two corners.

1.2 Trim steps (B1, B5, R1)
---------------------------

The dac bench steps the code once every 1.5 us through the V-to-I core and reads the charge current at the end of each step. The steps around the copy switch-over and at the top of the range are listed below, in percent, from signoff run.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - slow
     - fast
   * - 62 to 63
     - 0.369
     - 0.358
     - 0.379
   * - 63 to 64
     - 0.242
     - 0.347
     - 0.339
   * - 64 to 65
     - 0.296
     - 0.287
     - 0.303
   * - 119 to 120
     - 0.352
     - 0.339
     - 0.363
   * - 126 to 127
     - 0.364
     - 0.351
     - 0.378
   * - smallest
     - 0.242
     - 0.243
     - 0.303
   * - largest
     - 0.369
     - 0.358
     - 0.379

Over ten mismatch samples at tt the smallest step is 0.111 % and the largest 0.398 %, both in sample 6 and both inside the limits by a small margin.

1.3 Noise (B3)
--------------

The noise bench runs .noise on charge output A at code 64, sensed by a noiseless 10 kOhm load, at tt (signoff sim noise). The comparator figure is the input-referred noise of benches/comp.sp, integrated over the comparator's own bandwidth (signoff sim comp). The charge-current noise is far above the 1.4 to 1.55 times 2qI of the jitter budget. The OTA's input noise reaches the current through the V-to-I loop, which has a unity-gain frequency of about 2.4 MHz, and flicker noise adds below 100 kHz. The jitter row stays pending with the model, and these two figures are the first inputs to it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - charge current
     - 10.08 uA
   * - current noise at 1 MHz
     - 4.15 pA/rtHz, 5.3 times 2qI
   * - current noise at 10 kHz
     - 35 times 2qI
   * - comparator input noise, tt
     - 301 uV rms (budget 120 uV)

1.4 Comparator delay (B4)
-------------------------

The comp bench charges a 5 pF cap_cmim from a PMOS mirror stand-in at the slopes of codes 0, 64 and 127 and measures the delay from the crossing of VREF to the output at half supply (signoff sim comp). Each corner runs at its own temperature and supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (ns)
     - Code 64 (ns)
     - Code 127 (ns)
     - Supply (uA)
   * - tt
     - 6.48
     - 5.68
     - 5.04
     - 11.1
   * - slow
     - 9.43
     - 8.12
     - 7.11
     - 7.6
   * - fast
     - 4.93
     - 4.44
     - 4.01
     - 16.3

The bench's stand-in current falls at the slow corner (1.41 mV/ns at code 64 against 2.18 at tt), so its slow delays are longer than the macro's own. At 27 C and 1.2 V (signoff sim comp at slow and fast with --at temp=27 --at vdd=1.2) the code-64 delay is 6.84 ns at ss and 4.70 ns at ff, a difference of 2.14 ns against the 0.6 ns budget. The stand-in's slopes there are 1.72 and 2.82 mV/ns, so the figure mixes the slope change with the comparator's own, and the budget is not shown to be met.
