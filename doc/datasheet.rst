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

The filter values follow the measured oscillator, not the plan's hand
values. In the oscillator's exploratory decks (20 mV steps on vctrl with the
oscillator running, schematic, not kept in the repository) the varactors
loaded vctrl with 0.77 pF to 0.81 pF at tt and 0.60 pF to 0.95 pF over the
corners, more than twice the planned 0.35 pF. C2 is therefore mostly theirs
and the MIM shunt is 0.10 pF. To hold C1/C2 near 24 with a crossover near
4 MHz at the measured Kvco, C1 rose to 19.3 pF, R fell to 10.3 kohm and Icp
rose to 450 uA (45 uA from the bias block, copied ten times). R and the bias
block's reference resistors are res_high_po of the kit's 1.41 um width. The
table gives the values at tt.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Icp
     - 450 uA
   * - R, C1, C2 (MIM)
     - 10.3 kohm, 19.3 pF, 0.10 pF
   * - C2 with varactors and wire
     - about 0.90 pF
   * - Kvco, secant from VL to VH
     - 150 to 216 MHz/V over the bands (bench osc, -40 C and 125 C)
   * - N
     - 32

The phase margin, the pump current over the corners, Icp times R and the
reset pulse are not sign-off figures yet. They belong to the model's
``pm_deg`` and to the pfdcp bench, which are listed in ``signoff/pending``.

4. Performance
==============

The table gives the rows of the specification that this release measures.
Each is the worst over the corners (tt 1.8 V 27 C, ss 1.71 V with resistors
and capacitors high, ff 1.89 V with them low) and over -40 C and 125 C where
the row names both. All are schematic figures from ``signoff run
signoff/intact.toml`` on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst value
     - At
     - Limit
     - Bench
   * - Lowest frequency in the window
     - 3.761 GHz
     - ff, -40 C
     - at most 3.875 GHz
     - osc
   * - Highest frequency in the window
     - 4.156 GHz
     - ss, 125 C
     - at least 4.0 GHz
     - osc
   * - Least band overlap
     - 141 % of a step
     - ss, 125 C
     - at least 30 %
     - osc
   * - Divider headroom
     - 34.6 %
     - ss, -40 C
     - at least 5 %
     - divider
   * - Divider highest frequency (stretch)
     - 5.74 GHz
     - ss, -40 C
     - none
     - divider
   * - Lock on transistors
     - locked
     - tt
     - locked
     - loop
   * - Supply power in lock
     - 18.9 mW
     - tt
     - at most 36 mW
     - loop

``doc/plots/tuning_tt.png`` shows every band's tuning curve at tt, -40 C and
125 C (schematic, bench osc in the CI run of 2026-12-21, drawn by
``scripts/plot_tuning.py``).

The osc bench also reports figures that the plan budgets. The least
differential swing is 1.05 V (ss, -40 C, budget 1.0 V), the largest band
step 0.61 % of f (budget 0.75 %), and the least reach beyond a window edge
2.0 times the band's drift over temperature (ss, 125 C, rule 1.5). The
fastest setting is 4.52 GHz (ff, -40 C), which the divider clears by 76 %.

5. Lock transient
=================

The loop bench presets the band and the filter at tt, runs 56 ns with the
pump off to find the divider's phase and frequency, then aligns the
reference to the feedback, enables the pump and delays the reference by
200 ps at 0.2 us. ``doc/plots/lock_tt.png`` shows the CI run of 2026-12-21
(schematic, bench loop at tt, drawn by ``scripts/plot_lock.py``). Over the last 20 reference
cycles every feedback edge lay within 20.9 ps of its reference edge, the
feedback leading by 20.8 ps on average, and the 1 ns mean of vctrl moved
0.11 mV. The lock limits are 25 ps and 5 mV.

The early excursion before the step is the tank's start-up. It moves vctrl
through the varactors for about 100 ns, and the pump, enabled at 26 ns,
pulls the loop back before the step.

6. Power
========

The table gives the power of the blocks at tt, 1.8 V, 27 C, from each
block's own exploratory decks (schematic, not kept in the repository), so
these are design figures, not sign-off figures. The loop bench's whole
supply power in lock is the sign-off figure (section 4).

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Plan budget
   * - vco_core
     - 10.6 mW to 11.6 mW, by band
     - 10.0 mW
   * - vco_buffer with 50 fF loads
     - 4.6 mW to 5.3 mW
     - 8.0 mW
   * - presc45, swallow, pcount at 4 GHz
     - 1.1 mW
     - 4.5 mW
   * - refbuf (two), pfd, chargepump at 450 uA
     - 1.64 mW
     - 1.3 mW
   * - window_cmp, bias
     - 0.35 mW
     - 1.2 mW

7. Simulation cost
==================

Each bench prints its own CPU time as ``cpu_s``. In the CI run of
2026-12-21, with the benches sharing 8 cores, the osc bench took 52 s to
67 s for each corner and temperature and the divider bench 43 s to 63 s,
against the plan's 120 s. The whole transistor loop at tt took 1111 s, with
its pre-roll and the oscillator runs that find the preset, against the
plan's 1200 s (1093 s and 1144 s in two earlier CI runs, before the
resistors took the kit's width). An earlier run at tt, before the pre-roll's frequency was referred to the
mean of vctrl and with four other simulations sharing the machine, took
1430 s and locked with the same edge error. The whole ``signoff run`` took 23 minutes on 8
cores, because the loop at ss and ff stops at its operating point.

8. Open items
=============

``signoff/pending`` lists every row that is not met and every part that is
not built: the control logic, the real-number model and its fit, the noise
budget, the pfdcp, cycles and settle benches, the prescaler's layout and its
extracted configuration, the flow and the four faults. The whole loop does
not yet run at ss and ff, because the deck's operating point does not
converge there.
