=======================================
Wentrim reference and headroom budget
=======================================

1. Choice of VREF
=================

VREF is 0.25 V, the top of the allowed 0.20 to 0.25 V. The higher value halves the frequency error of each millivolt of OTA or comparator offset against 0.20 V and keeps C x VREF at 1.2 pC for jitter, and the headroom at 1.08 V, slow, -40 C still closes with margin.

The tight case is 1.08 V, ss, -40 C, where VREF, the V-to-I device XMN and the mirror input branch share the supply. The budget below uses the slow-corner gm/ID tables (doc/tables/gmid_pmos_slow.csv and gmid_nmos_slow.csv, written by scripts/tables.py at a |Vds| of 0.3 V and no body bias, 25 mV steps of Vgs), at the highest current of 13 uA (code 127).

.. list-table::
   :header-rows: 1

   * - Element
     - Drop
     - Source
   * - VREF
     - 0.25 V
     - choice
   * - XMN, Vdsat 0.095 V plus 50 mV
     - 0.15 V
     - gmid_nmos_slow, L = 1 um, 0.33 uA/um
   * - mirror main device XM1, Vsg
     - 0.45 to 0.48 V
     - gmid_pmos_slow, L = 1 um, 0.10 to 0.14 uA/um
   * - cascode resistor, 14.5 kOhm at res_wcs
     - 0.12 to 0.19 V
     - 7.4 to 11.7 uA
   * - slack
     - 0.01 to 0.11 V
     - remainder of 1.08 V

The cascode XM2 sits in its own well at L = 0.5 um and half the current density, so its Vsg is about 30 mV below that of XM1 (0.425 V against 0.45 V in the table). XM1 then keeps a Vsd of the resistor drop plus that difference. Its margin is least at code 0, where the current and the resistor drop are smallest, and the margin of XMN is least at code 127.

2. Simulated margins
====================

The headroom bench runs the whole circuit at the slow corner at codes 0 and 127 and takes the least Vds - Vdsat (the model's vdss) of every OTA, V-to-I and mirror device over the running ramps. Enable, start-up, bias-good and trim switches are left out by the nets they drive, because they are either off or fully on.

.. list-table::
   :header-rows: 1

   * - Code
     - Least margin
     - Device
   * - 0
     - 56.4 mV
     - XM1, mirror main device
   * - 127
     - 87.5 mV
     - XMN, V-to-I device

The figures come from the headroom bench of the whole ``signoff run`` on the schematic, with the comparator's wire loads of doc/failures.rst section 1.7.
