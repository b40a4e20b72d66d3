.. ---------------------------------------------------------------------------
.. datasheet.rst : INTACT 4.0 GHz PLL datasheet
.. ---------------------------------------------------------------------------

=================================
INTACT 4.0 GHz integer-N PLL
=================================

1. Description
==============

INTACT is an integer-N charge-pump PLL on SKY130 at 1.8 V that makes the
forwarded clock of a die-to-die link. A 125 MHz reference is multiplied by
N = 32 to 4.000 GHz or by N = 31 to 3.875 GHz with a loop bandwidth of
about 4 MHz. The oscillator is a complementary cross-coupled LC core on a
1.0 nH coil, tuned by a 5-bit MIM bank and by AC-coupled MOS varactors. The
divider is an E-TSPC divide-by-4/5 prescaler with TSPC pulse-swallow
counters. A tristate PFD with a reset delay drives a current-steering pump
into a second-order passive filter.

Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. In this release every figure is
from schematics. The model, the noise budget and the layout are not built
yet, and their rows are listed in ``signoff/pending``.

2. Ports
========

The analog top level ``pll_top`` has the ports below. The control logic that
drives the band, the enables and the comparator clock is not built yet, so
the benches drive these ports from sources through 1 kohm.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 V to 1.89 V
   * - clk_ref
     - in
     - 125 MHz reference
   * - clk_out_p, clk_out_n
     - out
     - 4 GHz output, rail to rail, 50 fF each
   * - band0 to band4
     - in
     - capacitor bank code, band4 the MSB, code 0 the fastest band
   * - nsel
     - in
     - 0 for N = 32, 1 for N = 31
   * - en_bias, en_vco, en_cp
     - in
     - enables of the bias and comparators, oscillator and pump
   * - en_div
     - in
     - reserved, the divider has no enable in this release
   * - cmp_clk
     - in
     - comparator clock, rising edge samples
   * - cmp_hi, cmp_lo
     - out
     - vint above 0.56 VDD, vint below 0.36 VDD
   * - ref_div2, fb_div2
     - out
     - reference and feedback divided by two, for the lock detector

3. Loop
=======

The filter values follow the measured oscillator. The varactors load vctrl
with 0.6 pF to 0.95 pF (osc helper runs at tt, ss and ff, schematic), more
than twice the plan's 0.35 pF, so C2 is mostly theirs and the MIM shunt is
0.10 pF. To hold C1/C2 near 24 with a 4 MHz crossover, C1 rose to 19.3 pF,
R fell to 10.3 kohm and Icp rose to 450 uA (45 uA from the bias block,
copied ten times). The table gives the values.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Icp
     - 450 uA
   * - R, C1, C2 (MIM)
     - 10.3 kohm, 19.3 pF, 0.10 pF
   * - C2 with varactors and wire
     - about 0.90 pF at tt
   * - Kvco, mid-window secant
     - 150 to 216 MHz/V at tt
   * - N
     - 32
