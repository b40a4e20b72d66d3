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
counters, which divide by any N from 28 to 36. A tristate PFD with a reset delay drives a current-steering pump
into a second-order passive filter. The control logic ``pll_ctrl`` starts
the blocks, searches the band with the loop closed, and judges lock on
phase.

Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. Most figures come from the
clean-clone CI run of b4828aa (2026-12-23), whose netlists lacked the
22.5 fF wire load on vbl that the top level now carries. A CI run of 2026-12-22 is the
one on a clean clone of commit a739e0b. The
prescaler presc45 is drawn, and every bench that holds it simulates its
extraction. The other blocks are schematics, and the real-number model is
fitted to block simulations of the same netlists. The rows that are not met
and the open cases are listed in ``signoff/pending`` and in section 15.

2. Ports
========

The IP's outside ports are those of ``pll_ctrl`` and ``pll_top`` together.
The table lists them.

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
   * - clk_ctl
     - in
     - 62.5 MHz control clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - standby
     - in
     - standby request, ORed with CTRL.standby
   * - psel, penable, pwrite, paddr[3:0], pwdata[7:0]
     - in
     - APB slave
   * - prdata[7:0], pready
     - out
     - APB read data, pready always high
   * - lock, lol
     - out
     - lock, and loss of lock (also sticky in STATUS)

The analog top level ``pll_top`` and the logic meet at the ports below.

.. list-table::
   :header-rows: 1

   * - Port of pll_top
     - Direction
     - Function
   * - band0 to band4
     - in
     - capacitor bank code, band4 the MSB, code 0 the fastest band
   * - mod0 to mod3
     - in
     - divider modulus N - 28, mod0 the LSB (section 6); the logic gives 4
       for N = 32 and 3 for N = 31
   * - en_bias, en_vco, en_cp
     - in
     - enables of the bias, the pump's bias and the comparators; of the
       oscillator and its buffer; and of the PFD, which releases the pump
   * - en_div
     - in
     - enable of the reference squarers and of the prescaler's supply
   * - cmp_clk
     - in
     - comparator clock, rising edge samples
   * - cmp_hi, cmp_lo
     - out
     - vint above 0.56 VDD, vint below 0.36 VDD
   * - ref_div2, fb_div2
     - out
     - reference and feedback divided by two, for the lock detector

3. Control logic
================

``pll_ctrl`` is synthesisable SystemVerilog clocked by clk_ctl at 62.5 MHz.
A write of CTRL with ``enable`` set starts the sequencer, which enables the
bias alone for 1.536 us, then the oscillator, its buffer and the divider for
0.256 us, and only then releases the pump and searches the band with the
loop closed (section 12). The search starts at band 16.
After each band change it waits 56 cycles (0.9 us), raises cmp_clk for four
cycles and samples cmp_hi and cmp_lo through two-flop synchronisers. vint
above VH means the band is too slow, so the code steps down, and vint below
VL steps it up, by 8, 4, 2 and 1. A band with vint inside the window ends
the search once a second sample, one full wait later, also finds vint
inside, because vint can pass through the window on its way after a large
band step. The search then sets ``cal_done`` and ``cal_valid``. After the
fifth bit one more step of one code may land inside the window. Otherwise
``cal_fail`` is set, the sequencer stops in its FAIL state with the loop
enabled, and lock stays low. The first comparator sample comes 2.7 us after
en_bias.

Lock is judged on phase. ref_div2 and fb_div2 each clock an 8-bit Gray
counter with an asynchronous reset in its own domain, and only the Gray
counts cross into clk_ctl, through two-flop synchronisers. The counters are
never cleared, so their running difference is the phase error in units of
two feedback cycles. Lock is asserted when the difference stays within one
count of its zero for four 32-cycle windows (2.05 us), and lol is raised and
lock cleared as soon as it moves by more than two. While lock is low, each
attempt takes the present difference as its zero, so lock returns after a
slip.

In TRACK the band never changes, and the comparators are sampled every 64
cycles for the MONITOR register alone. A write of nsel, of BAND_SET or of
``start_cal`` in any state clears ``cal_valid`` and ``cal_done`` and starts
the search again from band 16 with a full wait. With ``manual_band`` set the
sequencer skips the search and runs on BAND_SET. Standby, from the pin or
from CTRL, clears the enables and keeps the band. A wake returns through the
bias and oscillator waits to TRACK without a search when ``cal_valid`` is
set, and searches otherwise. ``recal_on_lol`` starts a new search on lol.
Clearing ``enable`` returns the sequencer to RESET and clears ``cal_valid``.

The registers are an APB slave with 4-bit addresses, 8-bit data and no wait
states. The table lists them. Unlisted bits and addresses read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Field
     - Access
     - Reset
   * - 0x0
     - CTRL
     - 0, 1, 2, 3, 4, 5
     - enable, standby, start_cal, nsel, recal_on_lol, manual_band
     - RW (start_cal is write-only and reads 0)
     - 0
   * - 0x1
     - BAND_SET
     - 4:0
     - band code used when manual_band is set
     - RW
     - 16
   * - 0x2
     - STATUS
     - 0, 1, 2, 3, 4
     - lock, lol, cal_done, cal_fail, cal_valid
     - RO (lol is sticky, write one to clear)
     - 0
   * - 0x3
     - BAND
     - 4:0
     - band code in use
     - RO
     - 16
   * - 0x4
     - MONITOR
     - 0, 1, 4:2
     - last cmp_hi, last cmp_lo, sequencer state (0 RESET, 1 BIAS, 2 VCO,
       3 SEARCH, 4 TRACK, 5 STANDBY, 6 FAIL)
     - RO
     - 0
   * - 0x7
     - ID
     - 7:0
     - 0x31
     - RO
     - 0x31

``pll_ctrl`` is placed and routed by the kit's stock OpenROAD flow on
sky130hd (``flow/run.sh``, bench ``flow``) in a 130 um by 130 um die. clk_ctl
is timed at 16 ns, ref_div2 at 16 ns and fb_div2 at 13 ns, because fb_div2
reaches 72.9 MHz while the search tries the fastest band with N = 31. The
three clocks are asynchronous groups. The APB ports get 5 ns of input and
output delay on each side of the bus cycle, and cmp_hi, cmp_lo, standby and
rst_n enter through two-flop synchronisers and are not timed from their
pins. The slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners are timed together with a derate of 0.95 early and 1.05 late. The
routed block holds 859 cells in 7826 um2, tap cells included, with clock
trees of clkbuf_2 cells (bench flow, clean-clone CI run of 647ce9d). The longest path runs through the lock detector,
from the synchronised Gray counts through two Gray-to-binary conversions and
two subtractions into the difference's zero register.

4. Loop
=======

The loop is a type-II, third-order charge-pump loop. The filter's R is two
res_high_po segments of 6.7 kohm, C1 is fourteen MIM units (30.0 pF) and the
MIM part of C2 is 0.10 pF, to which the varactors add 0.68 pF (ss) to
0.91 pF (ff) on vctrl at mid-window (model fit of the clean-clone CI run of b4828aa). The pump's
switches drive an internal node that is isolated from vctrl by 500 ohm and
0.3 pF drawn, 610 ohm to 850 ohm and 0.41 pF to 0.50 pF as the fit reads
them with the amplifiers running, so the tank's second harmonic on vctrl
does not reach them. Icp is a VDD/R reference current in a res_high_po of the
filter's width, copied ten times, so Icp times R holds within about 8 %.

The filter's zero sits at 0.40 MHz at tt. The drift runs take vctrl down to
0.39 V, where the local Kvco falls to about 70 MHz/V and the crossover to
1.2 MHz, so the zero was placed well under that crossover. At mid-window the
crossover is near 4.5 MHz. The table gives the loop values of each corner
from the pfdcp bench at the corner's own temperature, and the phase margin
from the model bench (both schematic, clean-clone CI run of b4828aa). Icp is the
pump current that an added phase offset steers, read from the net charge of
settled cycles at two offsets around the lock point, after the pump's own
loops have followed. The currents with both switches held on are higher,
because the dummy branch then takes a full source current and the replica
loop leaves its operating point. The model's fitted UP and DN currents
(442.6 uA and 430.9 uA at tt, 27 C and mid-window in the same run) lie
within 2.0 % of Icp.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - Icp at mid-window
     - 434.1 uA
     - 365.5 uA
     - 498.5 uA
   * - Icp at 0.25 V and VDD - 0.30 V
     - 323.9 uA, 290.2 uA
     - 258.0 uA, 229.5 uA
     - 384.7 uA, 347.0 uA
   * - UP and DN, both switches on
     - 450.8 uA, 450.9 uA
     - 359.7 uA, 359.7 uA
     - 565.9 uA, 566.0 uA
   * - R
     - 13.40 kohm
     - 16.03 kohm
     - 11.20 kohm
   * - Icp times R at mid-window
     - 5.82 V
     - 5.86 V
     - 5.58 V
   * - Reset pulse
     - 313 ps
     - 413 ps
     - 250 ps
   * - Lock band, Kvco at mid-window
     - 11, 189 MHz/V
     - 6, 164 MHz/V
     - 17, 196 MHz/V
   * - Least phase margin over temperature (model)
     - 56.6 deg at 0.68 V
     - 55.8 deg at 0.73 V
     - 57.3 deg at 0.78 V

Over -40 C and 125 C of each corner the current with both switches on runs
from 359.7 uA (ss, 125 C) to 565.9 uA (ff, -40 C), that current times R from
5.52 V (ss, -40 C) to 6.50 V (ff, 125 C), and the reset pulse from 250 ps
(ff, -40 C) to 414 ps (ss, 125 C). The least phase margin counts the pump's
output isolation and is taken over every usable band, both window edges,
-40 C to 125 C and both supply ends.

The bias block makes the VDD/R reference with a follower that passes Iref
straight into the sink diode, so no PMOS mirror adds error and the pump's
branch tracks the filter's R. By design estimate, not a bench figure, its
reference node sits near 1.35 V and drifts by about -1.5 mV/C, because the
follower's Vgs of about 0.6 V falls by 0.11 %/C. A beta multiplier of 4/4 um NMOS units at 10 uA biases the
tails of the two references' amplifiers, and a weak long pull-up
holds its start-up injector on until the multiplier's gate line rises. Its
icmp output, a 10 uA copy meant for the comparators, has no client, because
the window comparators are clocked and take no bias.

The varactors' two groups a side take their gate bias from vb and vbl,
each a Vgs multiplier on a weak-inversion NMOS fed from the oscillator
reference. In a DC run of the bias block and the varactors at tt, outside
the benches, vb sat at 1.34 V and vbl at 0.75 vb, and both fell with
temperature (about 1.5 mV/C and 1.1 mV/C), which offsets part of the tank's
own drift. By hand estimate each has a source impedance of 3 kohm to
4 kohm, so the gates settle after a start or a band change with the time
constant of their 20 kohm feeds.

5. Performance
==============

Each row's worst value is taken over the corners (tt 1.8 V 27 C, ss 1.71 V
125 C with resistors and capacitors high, ff 1.89 V -40 C with them low) and
over -40 C and 125 C where the row names both. The table is generated from
the run's ``spec/values.csv`` by ``scripts/results_tables.py`` and is not
edited by hand. A status of open means that the row stands in
``signoff/pending`` with its reason.

.. include:: results.rst

The osc bench also reports a least differential swing of 1.05 V (ss,
-40 C), a largest band step of 0.61 % of f, and a least reach beyond a
window edge of 2.03 times the band's drift over temperature (ss, 125 C). The
fastest setting is 4.52 GHz (ff, -40 C). The settling run's mean error was
-1.1 ps to 7.8 ps, and its edges within 10.9 ps.

6. Oscillator and divider
=========================

``doc/plots/tuning_tt.png`` shows every band's tuning curve at tt, -40 C
and 125 C (schematic, bench osc, clean-clone CI run of b4828aa, drawn by
``scripts/plot_tuning.py``). The osc bench measures every band at the corner's supply and again at 1.71 V
and 1.89 V, and prints the supply pushing at mid-window. The core's tail
sits in triode near 0.2 V, so the output follows the supply. The pushing is
-158 MHz/V to -215 MHz/V (worst at band 0), and the 1.71 V end is the
faster at every band. The model's oscillator table holds both supply ends.

.. image:: plots/tuning_tt.png
   :width: 80 %

The local Kvco falls at the pump's limits. The table gives the least local
Kvco, over the bands that hold 4.0 GHz and 3.875 GHz inside the window, at
vctrl = 0.25 V and at VDD - 0.30 V (schematic, bench osc, clean-clone CI
run of b4828aa). With the model's fitted pump gain, filter and isolation of
the same run, the margin falls under 55 degrees where Kvco is below
31 MHz/V (tt), 28 MHz/V (ss) or 50 MHz/V (ff) at 0.25 V, and below
31 MHz/V, 25 MHz/V or 44 MHz/V at VDD - 0.30 V. It would do so at ff and -40 C at 0.25 V, which the drift
runs never reach: their lowest vctrl is 0.39 V (section 9).

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Kvco at 0.25 V
     - Kvco at VDD - 0.30 V
   * - tt, -40 C
     - 52.1 MHz/V
     - 90.3 MHz/V
   * - tt, 125 C
     - 84.7 MHz/V
     - 58.9 MHz/V
   * - ss, -40 C
     - 68.8 MHz/V
     - 63.6 MHz/V
   * - ss, 125 C
     - 106 MHz/V
     - 38.2 MHz/V
   * - ff, -40 C
     - 34.6 MHz/V
     - 109 MHz/V
   * - ff, 125 C
     - 59.6 MHz/V
     - 77.9 MHz/V

The divider bench drives presc45, swallow and pcount from vco_buffer, counts
at N = 31 and N = 32 and searches the highest input that both count
correctly, up to 12 GHz. A result at the search's ceiling would be printed
as a bound (``fmax_bound``), and none was. presc45 is the one drawn block.
It is drawn by ``layout/presc45.py`` with klayout.db, and every bench that
holds it simulates its extraction (capacitance only), while swallow and
pcount stay schematics with their wire estimates. The drawing is 20.88 um by
10.38 um (216.7 um2), with the PMOS row over the NMOS row and one met1
channel of six tracks between them. The local clock inverter sits at the ck
edge, the three flip-flops follow in order, and the q4 buffer and swallow
bit are at the edge where q4, s0 and mc leave (``doc/plots/presc45_layout.png``,
drawn by ``scripts/plot_layout.py``). Its extraction adds 41.9 fF of wiring,
5.9 fF on ckl, 4.0 fF on a and 2.4 fF to 3.1 fF on b, c and na. The core's
devices are 1.5 times the widths that the bare schematic needed, because
the first drawing took the slow corner's speed from 5.74 GHz to 3.63 GHz
(INTACT failures and fixes, section 5.1). The ck input then loads
vco_buffer with 12.3 fF at tt (extracted, one transient at 4 GHz outside
the benches), against the buffer's 18 fF dummy.

.. image:: plots/presc45_layout.png
   :width: 80 %

The table gives the highest input that counts correctly at both moduli, as
schematic and as extracted, and the extracted block's headroom over the
oscillator's fastest setting at the same corner and temperature. The
schematic figures come from ``signoff sim signoff/presc45.toml prescaler
--schematic`` at each corner, the extracted ones from the prescaler bench of
``signoff run signoff/presc45.toml``, both of 2026-12-22 on the widened
core, with the counters of that date, which divided by 31 or 32 alone. The
divider bench of ``signoff/intact.toml`` then gave the same extracted
figures within its coarser search (4.99 GHz at ss, -40 C).

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Schematic
     - Extracted
     - Headroom, extracted
   * - tt, -40 C
     - 7.57 GHz
     - 6.51 GHz
     - 48.3 %
   * - tt, 125 C
     - 7.84 GHz
     - 6.26 GHz
     - 44.3 %
   * - ss, -40 C
     - 5.60 GHz
     - 4.96 GHz
     - 16.5 %
   * - ss, 125 C
     - 6.16 GHz
     - 4.96 GHz
     - 18.0 %
   * - ff, -40 C
     - 10.34 GHz
     - 8.13 GHz
     - 80.0 %
   * - ff, 125 C
     - 9.67 GHz
     - 7.64 GHz
     - 70.4 %

The counters divide by N = 4P + S. pcount counts P = 7, 8 or 9 cycles of
q4, and swallow sets mc so that S = 0 to 3 of them divide by five. The
modulus code m = N - 28 enters at mod0 to mod3 of pll_top, with S = m[1:0]
and P = 7 + m[3:2], as the table gives.

.. list-table::
   :header-rows: 1

   * - Code m
     - N
     - P
     - S
   * - 0 to 3
     - 28 to 31
     - 7
     - m
   * - 4 to 7
     - 32 to 35
     - 8
     - m - 4
   * - 8
     - 36
     - 9
     - 0

Codes 9 to 15 are not used. They give P = 9 and N = 36 to 39, which were
not simulated.

pcount is a five-bit TSPC Johnson counter whose head ends the run of ones
after one, two or three stages. swallow is a single TSPC flip-flop that
sets mc in fixed states of that ring from mod0 and mod1, and the core
divides by five in the q4 cycle after each one with mc set. Neither block
holds a copy of the modulus. Each bit is read at fixed rising edges of q4,
counted from the edge that launches fb (edge 0), so a modulus given after
a rising edge of fb sets the divider cycle that this edge begins, with no
latency. The table gives the load window. Because no cycle before edge 4
divides by five, edge 3 always comes 12 input cycles after edge 0.

.. list-table::
   :header-rows: 1

   * - Bits
     - Read at q4 edges
     - Input cycles after edge 0
   * - mod0
     - 3
     - 12
   * - mod1, mod2, mod3
     - 4 and 5
     - 16, and 20 or 21

The modulus must therefore be settled at the port before edge 3, less the
counters' setup, and held until edge 5. fb rises 220 ps (ff) to 387 ps (ss, -40 C) after edge 0
(the same runs), so at the 4.52 GHz that the control logic's flow takes for
fb at N = 28 the port must settle within 2.65 ns less that delay and the
setup after fb's rising edge. The next change, at least 1.45 ns after the
next fb edge, always comes after edge 5.

Inside each of its runs, the divider bench sweeps the modulus at the
oscillator's fastest setting of the corner and temperature, after a
lead-in at N = 32. N takes the values 36, 28, 36, 29, 35, 30, 34, 31, 33
and 32, one for every divider cycle. Each bit is driven by a
sky130_fd_sc_hd__buf_2 cell of the kit through the port's 100 um wire
estimate, and the sources are placed so that the port changes 1.75 ns and
1.45 ns after fb in turn, the slow and fast clock-to-output times that
design review W10 gives for the control logic's modulus port. The bench
prints as ``modulus_errors`` the divider cycles whose input count differs
from the N given at their own fb edge, with the port's least and greatest
delay after fb (``modulus_fast_ns``, ``modulus_slow_ns``) and the least
time from the port's last change to edge 3 (``modulus_setup_ns``). The
table gives the sweep and the speed search of the same runs (schematic
counters with the extracted presc45, bench divider, commit 9194c8a).

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Fastest setting
     - modulus_errors
     - Port delay after fb
     - Setup to edge 3
     - fmax, N = 31 and 32
     - Headroom
   * - tt, -40 C
     - 4.390
     - 0
     - 1.449 to 1.756 ns
     - 0.690 ns
     - 6.364 GHz
     - 45.0 %
   * - tt, 125 C
     - 4.342
     - 0
     - 1.442 to 1.752 ns
     - 0.729 ns
     - 6.167 GHz
     - 42.0 %
   * - ss, -40 C
     - 4.259
     - 0
     - 1.499 to 1.809 ns
     - 0.620 ns
     - 4.877 GHz
     - 14.5 %
   * - ss, 125 C
     - 4.207
     - 0
     - 1.483 to 1.792 ns
     - 0.699 ns
     - 4.916 GHz
     - 16.8 %
   * - ff, -40 C
     - 4.517
     - 0
     - 1.418 to 1.731 ns
     - 0.702 ns
     - 7.963 GHz
     - 76.3 %
   * - ff, 125 C
     - 4.482
     - 0
     - 1.421 to 1.735 ns
     - 0.713 ns
     - 7.533 GHz
     - 68.1 %

The headroom row's figure is the lower highest input of N = 31 and N = 32.
N = 31 holds the head's deepest pfet stack (P = 7) and both of swallow's
loads (S = 3), and N = 32 the plain count of eight. The other moduli are
counted by the sweep at the fastest setting alone. The counters lowered
the highest input at ss and -40 C from 4.99 GHz to 4.88 GHz, and the
headroom there to 14.5 %. They hold 92 transistors against 86
before, with 23.5 um of gate on q4 against 22.7 um. The port's
driver adds up to 60 ps to the intended delays at ss, where the sources
allow for its 130 ps at tt. The sweep took 18 to 26 CPU-seconds of each
run. The prescaler bench of ``signoff/presc45.toml`` at tt, with these
counters, gave 6.37 GHz at -40 C and 6.19 GHz at 125 C (extracted,
same commit).

The osc bench also runs the band and vctrl that it picks for 4.0 GHz with a
10 mV, 125 MHz sine on vdd, and once more without it, both from the same
solved state. The spur is the 125 MHz tone in the tank's phase against that
ripple-free run, as 20 log10(beta/2). The ripple-free run cancels what the
start leaves unsettled, which drifts by up to 7 MHz over the 32 ns record at
125 C. In narrowband FM the spur scales with the ripple amplitude, so the
table gives it for 1 mV of ripple, with the pushing seen at the lock
setting (schematic, bench osc, clean-clone CI run of 647ce9d; the pushing
from design runs of 81a6e73).

.. list-table::
   :header-rows: 1

   * - Corner
     - Spur per mV, -40 C
     - Spur per mV, 125 C
     - Pushing at lock
   * - tt
     - -62.2 dBc
     - -61.9 dBc
     - -194 to -200 MHz/V
   * - ss
     - -63.0 dBc
     - -62.9 dBc
     - -173 to -179 MHz/V
   * - ff
     - -61.8 dBc
     - -61.9 dBc
     - -201 to -204 MHz/V

10 mV of ripple gives -41.8 dBc to -43.0 dBc, at the spur limit of
-42 dBc, so the oscillator's supply must carry well under 10 mV at 125 MHz.

7. Closed loop on transistors
=============================

The loop bench runs the whole transistor deck at each corner from preset
codes and voltages. The deck's own operating point does not converge at ss
and ff, so the bench solves the same deck with the typical models, scales
every node by the corner's vdd over 1.8 V and holds it with ``.ic``. Two
pump-off pre-rolls find the tank's settled state, its frequency and the
divider's edges, and the preset vctrl is corrected from them. In the main run
the pump's bias runs from the first solution and en_cp releases the PFD at
56 ns, midway between two reference edges, as the chip enables the pump
(section 12). Its divider nodes start
from the pre-roll's start state, because the prescaler's dynamic nodes
settle at either level in a first solution (failures, section 5.3). The
reference follows the divider's pre-roll edges, is delayed by 200 ps at
0.32 us, and the run ends 0.62 us later. Lock means every feedback edge
within 25 ps of its reference edge and vctrl moving less than 5 mV over the
last 20 reference cycles.

The bias block and the varactors' gates start from the corner's own
operating point, and the slow nodes below it by the jump that the tank's
first swing gives them. What the start leaves unsettled is printed. A twin
of the main run with the pump off and vctrl held at the preset gives the
oscillator's drift at fixed vctrl from 40 ns to 0.12 us (``drift_mhz_us``),
and ``prestep_cycles`` counts the cycles held within 25 ps just before the
step. Before the pump's bias ran under en_bias, the pump started with a
net UP current for about 100 ns, and the loop left its reference by up to
160 ps in the first 60 ns (failures, section 7.2). With the bias settled
before en_cp, design runs held 40 cycles within 25 ps before the step at tt
(N = 32) and 39 at ss with N = 31, where the earlier start held none.

``doc/plots/lock_tt.png`` shows the run at tt (schematic with the extracted
presc45, bench loop, clean-clone CI run of b4828aa, drawn by ``scripts/plot_lock.py``).
The table gives the loop's figures at each corner from the same run.

.. image:: plots/lock_tt.png
   :width: 80 %

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Locked
     - yes
     - yes
     - yes
   * - Band
     - 11
     - 5
     - 17
   * - Worst edge error, last 20 cycles
     - 5.7 ps
     - 7.6 ps
     - 9.6 ps
   * - Mean edge error, last 20 cycles
     - 4.8 ps
     - -7.2 ps
     - 8.1 ps
   * - Cycles within 25 ps before the step
     - 21
     - 13
     - 27
   * - Drift at fixed vctrl after the start
     - 9.9 MHz/us
     - 10.2 MHz/us
     - 21.2 MHz/us
   * - Model against transistors
     - 9.9 %
     - 7.4 %
     - 4.7 %
   * - Supply power
     - 19.5 mW
     - 15.9 mW
     - 23.9 mW

The filter's zero at 0.40 MHz leaves a slow tail after the step, so the mean
error over the last 20 cycles still holds part of the step. The pfdcp
bench at mid-window, where the loop locks, reads 0.7 ps at tt, -6.2 ps at
ss and 4.6 ps at ff, within 5 ps of the loop's mean error at each corner.
The drift at fixed vctrl is over its 0.5 MHz/us target at every corner
and stands in ``signoff/pending`` (failures, section 7.3).

The same bench at N = 31 (``INTACT_NSEL=1``, as ``make loop-n31`` runs it)
was run outside CI on the netlists of this release, with the bench as of
commit 24e44c3, which differs from this release's in the drift twin's
length and in restarting a stalled run at 6 ps before 5 ps. The table gives
its figures (schematic with the extracted presc45).

.. list-table::
   :header-rows: 1

   * - Figure at N = 31
     - tt
     - ss
     - ff
   * - Locked
     - yes
     - yes
     - yes
   * - Band
     - 18
     - 11
     - 25
   * - Worst edge error, last 20 cycles
     - 5.8 ps
     - 7.6 ps
     - 8.2 ps
   * - Mean edge error, last 20 cycles
     - 4.9 ps
     - -7.5 ps
     - 6.8 ps
   * - Cycles within 25 ps before the step
     - 28
     - 0
     - 26
   * - Model against transistors
     - 3.8 %
     - 10.5 %
     - 4.6 %
   * - Time step
     - 6.5 ps
     - 6.5 ps
     - 5 ps

At ss and N = 31 the loop was 29.6 ps off when the step came, so the
step met a loop that had not held ten cycles. It stands in
``signoff/pending`` with the start's transient (failures, section 7.2).

The cycles bench starts the same deck in lock and runs ten reference cycles.
It counted 32 oscillator cycles in every divider cycle at tt, ss and ff, and
a leading and a lagging feedback error were each corrected with the right
sign (schematic with the extracted presc45, bench cycles, clean-clone CI run of b4828aa).
``make cycles-n31`` and ``make settle-n31`` run that bench and the settling
run at N = 31. In runs made while the loop was designed, before presc45 was
drawn, at tt, the ten-cycle bench counted 31 with both corrections right
(filter C1 at 38.6 pF), and the settling run locked at tt, ss and ff with
mean errors of 5.5 ps, -2.0 ps and 7.1 ps (earlier pump).

The settling run replaces the oscillator and dividers by the XSPICE
stand-ins of ``behavioural/``, fitted at the corner by the same script to
the lock band's tuning curve, the varactors' load and the divider's delay.
The tuning table is divided by N/2 and the stand-in divider divides by two,
which keeps every feedback edge in place at a fifth of the time points.

8. PFD and pump
===============

The pfdcp bench runs both refbufs, the PFD, the pump, the filter, the bias
and vco_varactor on transistors, started in lock. The reference comes
through 50 ohm with 100 ps edges, and the feedback through a copy of
pcount's output stage, as in the loop. The varactors' tank side is driven
by the lock band's measured swing. The static phase error is the offset
between the ``ref`` and ``fbk`` edges at which the pump's net charge in a
cycle is zero, found at vctrl = 0.25 V, mid-window and VDD - 0.30 V from two
offsets in one run, each read six cycles after the feedback moves, once the
pump's dummy-buffer and replica loops have followed. Where that zero lies
more than one offset step beyond the two, the run is repeated with the
offsets placed around it. The spur is the narrowband FM sideband of the
ripple's fundamental on vctrl, with Kvco measured at the same vctrl. The
table gives the signed errors and the worst spur (schematic, bench pfdcp,
clean-clone CI run of b4828aa).

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0.25 V
     - Error at mid-window
     - Error at VDD - 0.30 V
     - Worst spur
   * - tt
     - -2.8 ps
     - 0.7 ps
     - 1.3 ps
     - -76.2 dBc
   * - ss
     - -12.0 ps
     - -6.2 ps
     - -9.6 ps
     - -71.5 dBc
   * - ff
     - 2.7 ps
     - 4.6 ps
     - 4.9 ps
     - -82.4 dBc

At ss and 0.25 V the error is over the 10 ps design target, and it stands
in ``signoff/pending``. The specification's limit is 25 ps.

The UP source is 80 PMOS units of 5/1 um, ten times the bias diode, and at
1 um length the ratio moves by under 2 % over the corners. The DN source is
40 NMOS units of 8/1 um, whose gate a replica loop sets, so they need not
match the diode and stay near saturation down to vctrl = 0.25 V. The replica
amplifier must cover vctrl from 0.25 V to VDD - 0.30 V, so an LVT NMOS pair
serves the top and a PMOS pair the bottom, each in weak inversion at
3.75 uA a side, and their drain currents are summed through mirrors.

The dummy buffer holds dum, where each switch pair steers its current
between pulses, at the output node's voltage. Every millivolt between the
two moves a charge of the source nodes' capacitance at each switching
event. The buffer must carry the UP
and DN difference between pulses (1 % is 4.5 uA), so it has two stages. The
first is a complementary pair with 16 um2 and 32 um2 input devices and
cascoded l = 2 mirrors, summed on one node, and the second a PMOS output
with a 90 uA sink and a 1.5 pF Miller capacitor. The source and sink units
share their drains, which halves the drain capacitance on the source
nodes.

The figures in this paragraph and the next come from runs made while the
pump was designed (INTACT failures and fixes, sections 4.6 to 4.8), not
from the CI run. The varactors put about 0.2 V peak to peak of the tank's
second harmonic on vctrl. With the switches on vctrl, the charge that their large
source nodes shared at each reference edge followed the oscillator's phase
and moved the static phase error by 14 ps. The switches therefore drive a
node 500 ohm and 0.3 pF from vctrl, which cuts the ripple there sevenfold
and the phase dependence to under 1 ps. A larger resistor would isolate
more, but a phase error's charge then lifts the node and the sources near
their limits lose current. Dummy switches take back the switches' channel
charge. Without them the error fell from +2 ps at 0.25 V to -17 ps at
VDD - 0.30 V at ss. They are now five units of each switch's size, half of
the switch, because each switch releases about half of its channel charge
into the output as it turns off.

The PFD holds both outputs high for the reset pulse through a NAND and three
inverters. UP takes three inverters from the flip-flop and its complement
two plus an always-on pass gate, so that both reach the pump's 15 um PMOS
switches together.

Over 16 mismatch samples at tt the error runs from 1.5 ps to 22.9 ps, the
worst in sample 6 (clean-clone CI run of b4828aa), against the
specification's 25 ps. The UP
switch turns on through an inverter, a pass gate and an inverter and DN
through three inverters, because with one flop type the PMOS switch needs
an even number of inversions from its latch node and the NMOS switch an odd
number.

9. Model
========

The model in ``model/`` is real-number SystemVerilog, one block model for
each group of circuits, around the unchanged ``pll_ctrl``. The oscillator
advances its phase in steps of at most 1 ns and waits exactly to each
divided edge. Its frequency comes from the band table f(code, vctrl,
temperature, supply). The divider divides by 32 or 31 with its measured
delay. The PFD and pump take the measured UP and DN currents against vctrl
and the reset pulse, so their mismatch is the circuit's own. The filter
integrates its state equations with the varactors' load added to C2. The
comparators sample vint on cmp_clk against their measured trip points, and
the bias rises first-order with its measured start-up time. Concurrent
assertions hold vint between 0.25 V and VDD - 0.30 V through the drift runs,
and count a wake with ``cal_valid`` set that searches.

The model bench measures the blocks at its corner through the corner's own
models (``python/intact/modelfit.py``) and writes the parameter file that
the model reads. The oscillator is measured at every band at the corner's
temperature and supply, and at bands 0 and 31 at -40 C, 27 C and 125 C and
at 1.71 V and 1.89 V. The other bands there are scaled by their ratio, which
lay within 0.15 of a band step of a full table in the runs that checked it.
The pump's currents come from the charge of PFD cycles with the feedback in
step, 25 ps late and 25 ps early, each held for five cycles so that the
pump's dummy-buffer and replica loops have followed, with vctrl held, at
-40 C, 27 C and 125 C. The pump's output isolation is fitted from its
admittance with the amplifiers running. The filter is fitted
from its admittance, and the varactors' load from 20 mV steps on vctrl with
the tank running. The model then runs its scenarios: cold starts at -40 C
and 125 C, drift ramps from each temperature end with vint at each window
edge and the same with a supply step from 1.89 V to 1.71 V, N changed from
32 to 31 and back, and standby and wake.

``cold_lock_us`` is the time from enable to the last rise of lock after
which lock holds for 20 us with no lol, because a window of one count over
2.05 us passes up to 0.78 % of frequency error. ``pm_deg`` is the least
phase margin over the bands that hold each output inside the window, at both
window edges, at -40 C, 27 C and 125 C and both supply ends, and at the most
extreme vctrl that the drift and supply-step runs reached. The loop gain
there takes the lesser of the UP and DN currents, because the pulse that
widens with the phase error is the weaker one in lock, and the pump's
output isolation (about 700 ohm and 0.4 pF) in series with C2.

``doc/plots/band_search_cold.png`` shows a cold start at tt and 27 C with
the built-in table (model, drawn by ``scripts/plot_search.py``). The
built-in table is generated from a typical-corner fit by
``python3 -m intact.model`` and lets the logic bench run with no fit.

.. image:: plots/band_search_cold.png
   :width: 80 %

The loop bench compares the model with the transistors on the same 200 ps
phase step. It fits the model at the corner's own temperature and supply,
starts the model at the transistor loop's band and locked vctrl, and takes
each trace's mean over the ten reference cycles before the step out of it.
The model's reference grid has its own phase, so its trace is moved to put
its first late reference edge on the transistors' first late edge.
``model_error_pct`` is the largest difference of the two feedback-error
traces from the step to 0.6 us after it, as a percentage of the step.

10. Noise
=========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the integrated jitter is an estimate from simulated
sensitivities and device noise (bench noise, ``python/intact/noise.py``).
The bench fits the loop at tt as the model bench does and takes Icp, Kvco,
R, C1, C2 with the varactors' load and the reset pulse from that fit. One
transient of the oscillator in its lock band gives the impulse sensitivity
function from 24 charge kicks of 20 fC spread over a cycle, against
the same run without kicks. ``.noise`` with the tank nodes held at 16 phases
of the cycle gives each device's noise current into the tank, which the
sensitivity weights over the cycle, with the cycle's mean sensitivity for
flicker noise. ``.noise`` at the lock point gives the pump's noise with both
switches on, scaled by the reset pulse over the reference period, the
filter resistor's and the bias's through the pump mirror. The refbufs' noise
at their switching point over their slew gives the reference and feedback
edges' jitter. Each source is shaped by the fitted loop and integrated from
10 kHz to 62.5 MHz at 4.0 GHz.

The reference source is taken as noiseless. The PFD, the prescaler and the
counters are left out, because their latching stages have no DC switching
point for ``.noise``, and so is the output buffer's own edge jitter. The
pump's flicker noise is scaled by the duty rather than its square, which
overstates it at low offsets.

In the same run the sensitivity function's rms was 0.369 and its mean
0.031, from 2.38 pC of tank charge at 0.75 V amplitude, and four kicks
repeated at twice the charge moved the phase within 0.8 % of twice as far.
The free-running oscillator came to -104.1 dBc/Hz at 1 MHz. The pump's
share uses the fit's reset pulse of 312 ps and Icp of 431 uA, the lesser of
UP and DN at the lock point, read after the pump's own loops have followed.

``doc/plots/phase_noise_tt.png`` shows the phase noise by source
(estimate, schematic, bench noise, clean-clone CI run of b4828aa, drawn by
``scripts/plot_noise.py``). The table gives each source's share of the
integrated variance from the same run.

.. image:: plots/phase_noise_tt.png
   :width: 80 %

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter alone
     - Share of the variance
   * - Pump, during the reset pulse
     - 0.741 ps
     - 93.8 %
   * - Oscillator tail and its mirror
     - 0.149 ps
     - 3.8 %
   * - Reference refbuf
     - 0.062 ps
     - 0.7 %
   * - Feedback refbuf
     - 0.062 ps
     - 0.7 %
   * - Filter resistor R
     - 0.059 ps
     - 0.6 %
   * - Bias through the pump mirror
     - 0.042 ps
     - 0.3 %
   * - Every other oscillator group
     - 0.029 ps
     - 0.1 %

White supply noise moves the phase through the pushing, as
S_v Kvdd^2 / f^2, and the loop high-passes it. With 10 nV/sqrt(Hz) on vdd
(an assumption) and Kvdd = -200 MHz/V, the fitted tt loop leaves 0.056 ps
rms from 10 kHz to 62.5 MHz, which adds in power to 0.766 ps. The figure is
computed by ``scripts/supply_jitter.py`` from the tt noise run and the osc
runs of 81a6e73, and scales linearly with the noise density and with Kvdd.

11. Power
=========

The loop bench's supply power in lock, over the last 20 reference cycles
with every analog block on transistors, is 19.5 mW at tt, 15.9 mW at ss and
23.9 mW at ff (schematic with the extracted presc45, bench loop, clean-clone
CI run of b4828aa). The divider chain alone takes 1.22 mW to 2.00 mW over the
corners and temperatures (extracted presc45 with schematic counters, bench
divider, same run). The specification's limit is 36 mW at tt.

12. Power-up, enables and standby
=================================

The blocks start in the order of the control logic's states, and every
block parks at a rail while its enable is low. The table gives each state's
enables and the wait before the next state. clk_seq is clk_ctl after the
standby clock gate of ``pll_ctrl``.

.. list-table::
   :header-rows: 1

   * - State
     - en_bias
     - en_vco
     - en_div
     - en_cp
     - clk_seq
     - Leaves
   * - RESET
     - 0
     - 0
     - 0
     - 0
     - stopped
     - to BIAS when CTRL.enable is set and standby is low
   * - BIAS
     - 1
     - 0
     - 0
     - 0
     - running
     - to VCO after 96 cycles (1.536 us)
   * - VCO
     - 1
     - 1
     - 1
     - 0
     - running
     - after 16 cycles (0.256 us), to SEARCH, or to TRACK when cal_valid or
       manual_band is set
   * - SEARCH
     - 1
     - 1
     - 1
     - 1
     - running
     - to TRACK with vint in the window, or to FAIL
   * - TRACK, FAIL
     - 1
     - 1
     - 1
     - 1
     - running
     - on a restart, standby or disable
   * - STANDBY
     - 0
     - 0
     - 0
     - 0
     - stopped
     - to BIAS when standby is released

en_bias starts the bias block, the pump's bias lines, its amplifiers and its
dummy buffer, and the window comparators. en_vco starts the oscillator's
tail and releases vco_buffer. With en_vco low the buffer's feedback
resistors are opened and its inputs pulled to vdd, so every stage sits at a
rail and clk_out_p, clk_out_n and ck_div are low. en_div gates both refbuf
squarers with a NAND and switches presc45's supply. presc45 is drawn, and
its E-TSPC latches fight while the clock is stopped (0 to 1.1 mA by state
and corner), so it runs from its own rail, vdd_presc, which a 180 um by
0.18 um PMOS header (``div_switch``) connects to vdd. 7.2 pF of MIM
capacitance on vdd_presc supplies the clock-edge charge. The rail's mean
drop is 17 mV to 19 mV and its deepest dip 26 mV to 29 mV at tt and 4 GHz,
and the rail is back within 95 % 1.4 ns after en_div rises (schematic with
the extracted presc45, design runs). While en_div is low nfets hold
vdd_presc, q4 and s0 at vss, so the counters see no floating input. en_cp
releases the PFD, which holds both flops in reset while it is low. UP and DN
then stay low, both pump currents flow into dum, and releasing en_cp moves
no charge. The reset pulse is 313.8 ps at tt with the enable in place,
against 313.3 ps before (bench pfdcp, design run).

In RESET and STANDBY a latch-based clock gate stops clk_ctl to the
sequencer, the lock detector and the comparator and reset synchronisers.
The registers and the standby synchroniser stay on clk_ctl, and a register
write opens the gate for two edges.

The table gives the standby currents and the bias start at each corner and
temperature, from the startup bench (schematic with the extracted presc45,
clean-clone CI run of 647ce9d). The bench holds every enable low with the
band code held and the reference running at 125 MHz through 50 ohm, reads
the mean supply current over five reference cycles, and then raises
en_bias. ``settle_us`` is the time from en_bias until icp, ivco, vb and vbl
stay within 1 % of their final values, and the injector's share is the
start-up injector's current at the end over the beta multiplier's branch.
clk_out_p, clk_out_n and ck_div sit within 0.3 mV of vss in standby at
every point (design runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby, -40 C
     - Standby, 125 C
     - Bias start, -40 C
     - Bias start, 125 C
   * - tt
     - 0.13 uA
     - 4.6 uA
     - 0.51 us
     - 0.47 us
   * - ss
     - 0.09 uA
     - 1.0 uA
     - 0.78 us
     - 0.64 us
   * - ff
     - 0.22 uA
     - 26.6 uA
     - 0.33 us
     - 0.36 us

The injector's current at the end is under 1e-7 % of the branch at every
point (same run). The limits are 50 uA for standby, 1.5 us for the bias start and 1 %
for the injector. ``pll_ctrl`` draws 42.5 uA at its slow corner (1.60 V)
and 46.8 uA at its fast corner (1.95 V) in standby, from the routed block's
power report with only clk_ctl running at 62.5 MHz, the gate closed and the
inputs still (bench flow, clean-clone CI run of 647ce9d), against 50 uA.

The wake bench starts refbuf, PFD, pump, filter, bias and varactors in lock
with the tank held at its common mode and the feedback at the pump's
zero-charge offset. Every enable falls on one clk_ctl edge. After 1 us of
standby en_bias rises, en_vco and en_div follow 1.536 us later and en_cp
0.256 us after that. The varactor charge that leaves vctrl in standby
returns with vb, and at en_cp's rise vctrl sits within 0.3 mV of vint before
the entry (1.8 mV at ss and -40 C). ``kick_mv`` is the largest move of
vctrl's 1 ns mean from its value before the entry, up to 0.5 us after
en_cp, and ``droop_mv`` the same move at the end of standby (schematic,
clean-clone CI run of 647ce9d).

.. list-table::
   :header-rows: 1

   * - Corner
     - Kick, -40 C
     - Kick, 125 C
     - Droop, -40 C
     - Droop, 125 C
   * - tt
     - 10.2 mV
     - 7.6 mV
     - -21.6 mV
     - -21.6 mV
   * - ss
     - 33.9 mV
     - 8.7 mV
     - 16.2 mV
     - -5.1 mV
   * - ff
     - 8.2 mV
     - 8.7 mV
     - -19.8 mV
     - -13.8 mV

The limit for the kick is 10 mV. The bench holds the loop open, so the lock
part's unsettled net charge ramps vctrl through the watch, and the two
points over the limit are that ramp (failures, section 8.3). The row stands
in ``signoff/pending``.

13. Corner crossings
====================

Each block's shortest bench was run once outside CI at four crossings of
the specification's ranges that no sign-off corner holds: ss at 1.71 V and
-40 C with high passives, ff at 1.71 V and 125 C with low passives, ss at
1.71 V and 125 C with low passives, and ff at 1.89 V and -40 C with high
passives (``benches/crossings.toml``, ``make crossings``). The benches were
osc, divider, pfdcp (nominal), model and cycles. ``doc/crossings.rst`` holds
every figure, generated by ``scripts/crossings_table.py`` from the runs of
2026-12-22 on the schematic with the extracted presc45. Those runs had the
beta multiplier's start-up pull-up at 20 um, which was then returned to
4 um (INTACT failures and fixes, section 6.3), so at ff with high passives
the bias there carries the injector's current that these runs left out.

One row is missed there. At ss with low passives the slowest band reaches
only 3.878 GHz at -40 C against at most 3.875 GHz, because slow transistors
with low MIM capacitance is the tank's fastest pairing and no sign-off
corner holds it. Bank units of 4.6 um instead of 4.4 um met it, but, in a
run that also held the 20 um start-up pull-up, took cold_lock at ss to
9.89 us and let the band search keep a band with vint
settling just below VL, so the bank was left at 4.4 um and the crossing
stands in ``signoff/pending`` (INTACT failures and fixes, section 6.2).
The ten-cycle bench cannot start at ss and -40 C, because the whole-deck
start scales the bias from tt and leaves the tail starved (section 6.4 of
the same document). Guessing the bias nodes at the corner's own operating
point mended it but moved the sign-off runs, so it was not kept, and the
case stands in ``signoff/pending``. The model's oscillator start-up fit was
too short there and was mended (section 6.5). Every other row met its limit
at every crossing. The closest were the divider's headroom at ss with
low passives (7.9 % against 5 %) and reach_high at ff with high passives
(4.082 GHz).

14. Simulation cost
===================

Each bench prints its own CPU time as ``cpu_s``. The table gives the CPU
time of the clean-clone CI run of b4828aa, in which the benches shared 8
cores, with each run's cap. The prescaler's cap is its budget of 10
CPU-minutes for the extraction and all six runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Cap a run
     - All runs
   * - osc
     - 6
     - 127 s
     - 120 s
     - 721 s
   * - divider
     - 6
     - 110 s
     - 120 s
     - 436 s
   * - pfdcp
     - 19
     - 127 s
     - 60 s
     - 1900 s
   * - loop, with the model's fit and comparison
     - 3
     - 1361 s
     - 1080 s
     - 3682 s
   * - cycles
     - 3
     - 183 s
     - 180 s
     - 491 s
   * - settle
     - 3
     - 222 s
     - 180 s
     - 619 s
   * - model
     - 3
     - 386 s
     - 300 s
     - 1146 s
   * - noise
     - 1
     - 231 s
     - 300 s
     - 231 s
   * - logic
     - 1
     - 30 s
     - 120 s
     - 30 s
   * - flow
     - 1
     - 259 s
     - 900 s
     - 259 s
   * - prescaler (presc45 configuration)
     - 6
     - 62 s
     - 600 s for all six
     - 355 s

The benches took 164.5 CPU-minutes in all (158.6 for
``signoff/intact.toml`` and 5.9 for the prescaler), and the faults' reruns
26.9 CPU-minutes more, 191.4 against a budget of 180. Each of the three
faults of ``signoff/intact.toml`` failed its row (``cold_lock`` for the bank
slip, ``static_phase_error`` for the PFD slip and ``logic_bench`` for the
search slip), and the layout fault of ``signoff/presc45.toml`` failed
``lvs``. The bank slip reruns the model bench at every corner, 18.5
CPU-minutes of the faults' 26.9. Every loop, pfdcp, model and settling run,
four osc runs and the cycles run at ff went over their caps. The pump's
charge is now read after its own loops have followed (failures, section
7.4), which doubled the pfdcp and the model's pump fit, and the loop's step
came later (section 7.2). The clean-clone CI run of c699fc2, with the
same benches, took 175.4 CPU-minutes (143.4 for the benches of
``signoff/intact.toml``, 26.5 for the faults and 5.5 for the prescaler),
and there the osc and cycles runs and the loop at ss kept their caps. The
overruns and the whole run's total stand in ``signoff/pending``.

15. Open items
==============

``signoff/pending`` lists every row that is not met and every case that is
open, each with its figure, reason and attempts. In this release they are:

- the loop bench's start, whose oscillator drifts by several MHz/us at fixed
  vctrl while the varactor gates and vb settle;
- the pfdcp bench's nominal error at ss and 0.25 V, over the 10 ps design
  target;
- the wake kick at ss and ff, which the open wake bench reads with the
  lock part's unsettled charge ramping vctrl (section 12);
- the bias block's icmp output, which has no client;
- the corner crossings, which were not run again on this release's
  netlists;
- the lowest band's reach at ss with low passives and -40 C, a corner
  crossing (section 13);
- the ten-cycle bench's start at ss and -40 C, a corner crossing;
- the beta multiplier's start-up node at -40 C, which stays high at ff;
- the noise budget's scope, which leaves out the PFD, the prescaler, the
  counters and the output buffer's own edge jitter;
- the runs over their CPU caps and the whole run over its budget
  (section 14);
- the ten-cycle bench's typical start, which finds no operating point with
  the programmable counters, so N = 32 on the whole deck is not shown for
  this release;
- the fractional mode's lock and jitter rows, which are not built yet.
