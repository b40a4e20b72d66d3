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
   * - en_frac
     - in
     - fractional loop setting when high: filter R times 3.16, Icp divided
       by 10
   * - cmp_clk
     - in
     - comparator clock, rising edge samples
   * - cmp_hi, cmp_lo
     - out
     - vint above 0.56 VDD, vint below 0.36 VDD
   * - ref_div2, fb_div2
     - out
     - reference and feedback divided by two, for the lock detector
   * - fb
     - out
     - feedback clock from the program counter, the modulator's clock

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

In integer mode (``frac`` clear) the modulus port carries 4 (N = 32), or 3
(N = 31) with nsel set. nsel is synchronised into the feedback clock fb, so
the modulus follows a write of nsel three fb cycles later.

In fractional mode (``frac`` set) the modulus comes from ``sigma_delta``, a
third-order MASH 1-1-1 modulator clocked by fb. Its 24-bit fraction FRAC
and its integer part N_INT set the output frequency to
(N_INT + FRAC / 2^24) times the reference. The modulator gives
N = N_INT + y each cycle, where y lies between -3 and +4, so N_INT 31 gives
N from 28 to 35 and N_INT 32 from 29 to 36. An N_INT below 32 acts as 31
and one of 32 or more acts as 32, so the modulus never leaves 28 to 36.
N_INT reads back as written. The mean of N over a whole period of the
modulator's state equals N_INT + FRAC / 2^24 exactly. The modulus (N - 28)
leaves a register clocked by fb straight to the port. A 24-bit carry chain
is too slow for fb at the slow corner, so each accumulator is cut into six
4-bit segments, each adding the carry that the segment below made one cycle
earlier. This delays the output by five cycles and leaves its shaping
unchanged.

The setting (``frac``, the effective N_INT and FRAC) crosses into fb
through a req/ack handshake. A new setting is sent only once the last one
has been acknowledged, and is held still until then, so the modulator
takes it whole, about five fb cycles after the write, and starts again from
cleared accumulators. FRAC_LOW and FRAC_MID are held until FRAC_TOP is
written, which loads all 24 bits at once, so FRAC is written from its low
byte up. In RESET and STANDBY, where fb is stopped, a setting written is
sent as soon as the sequencer's clock runs again, ahead of the oscillator.

A write that changes the frequency restarts the search as a write of nsel
does. Such a write toggles ``frac``, or in fractional mode changes the
effective N_INT or writes FRAC_TOP with a new fraction. N_INT and FRAC
written in integer mode take effect when ``frac`` is set. The search and
the first lock run at the integer loop setting with the modulator on.
en_frac selects the fractional loop setting (filter R times a, pump current
divided by a^2). It rises on the clk_ctl edge that enters TRACK in
fractional mode and falls on the edge that leaves TRACK, for standby, a
restart, a disable or a reset.

The logic bench runs ``sigma_delta`` alone in Verilator at the settings in
the table. Sixteen cycles after the load, the state of the accumulators,
their segment carries and the carry pipeline is taken as a mark, and the
modulus is summed until the whole state equals the mark again, so the sum
covers exactly one period of the state. In every case the sum of N times
2^24 equals the period times (N_INT 2^24 + FRAC) in integers, and N stays
within N_INT - 3 to N_INT + 4 in every cycle (logic bench, design run of
7c8f7b5).

.. list-table::
   :header-rows: 1

   * - N_INT
     - FRAC
     - Period (fb cycles)
     - Sum of N
     - N seen
   * - 32
     - 0
     - 1
     - 32
     - 32
   * - 32
     - 0x000010 (2^-20)
     - 2097152
     - 67108866
     - 29 to 35
   * - 31
     - 0x555555 (1/3)
     - 33554432
     - 1051372202
     - 28 to 35
   * - 32
     - 0xFFFFF0 (1 - 2^-20)
     - 2097152
     - 69206014
     - 30 to 36

The same bench writes a new fraction while the modulator runs, in Verilator
and in Icarus. The modulator takes only fractions that were written whole,
and the mean over the new period is exact. It also checks the restart of
the search on a frequency write and en_frac through TRACK, standby, wake,
integer mode and disable.

The table lists the ports of ``pll_ctrl`` that the fractional mode adds or
changes.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - fb
     - in
     - feedback clock, the modulator's clock
   * - modulus[3:0]
     - out
     - divider modulus N - 28 (0 to 8), replaces nsel
   * - en_frac
     - out
     - fractional loop setting, high in TRACK in fractional mode

The registers are an APB slave with 4-bit addresses, 8-bit data and no wait
states. The table lists them. Unlisted bits and addresses read 0. The ID
reads 0x32 from the release that adds N_INT, FRAC, ``frac`` and the modulus
port, so that software can tell the two register maps apart.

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
     - 0, 1, 2, 3, 4, 5, 6
     - enable, standby, start_cal, nsel, recal_on_lol, manual_band, frac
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
   * - 0x5
     - N_INT
     - 7:0
     - integer part of N in fractional mode (below 32 acts as 31, 32 and
       above as 32)
     - RW
     - 32
   * - 0x7
     - ID
     - 7:0
     - 0x32
     - RO
     - 0x32
   * - 0x8
     - FRAC_LOW
     - 7:0
     - FRAC bits 7:0, held until FRAC_TOP is written
     - RW
     - 0
   * - 0x9
     - FRAC_MID
     - 7:0
     - FRAC bits 15:8, held until FRAC_TOP is written
     - RW
     - 0
   * - 0xA
     - FRAC_TOP
     - 7:0
     - FRAC bits 23:16, loads all 24 bits
     - RW
     - 0

``pll_ctrl`` is placed and routed, with ``sigma_delta`` inside it, by the
kit's stock OpenROAD flow on sky130hd (``flow/run.sh``, bench ``flow``) in a
200 um by 200 um die. clk_ctl is timed at 16 ns, ref_div2 at 16 ns, fb at
6.2 ns and fb_div2 at 12.4 ns, because the search can try the fastest band
(4.52 GHz) at N = 28. The four clocks are asynchronous groups. The APB
ports get 5 ns of input and output delay on each side of the bus cycle, and
cmp_hi, cmp_lo, standby and rst_n enter through two-flop synchronisers and
are not timed from their pins. The counters load the modulus within three
q4 cycles of fb at the fastest setting (2.65 ns), so the modulus port has an
output delay of 3.55 ns against fb for setup and 0 ns for hold. The slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners are timed
together with a derate of 0.95 early and 1.05 late. The clock trees are
built from clkbuf_2 and clkbuf_4 cells.

The table gives the routed block's figures (routed layout, bench flow,
design run of e8062bc). The clock-to-output times of the modulus port are
measured from fb at the block's pin, the latest at the slow corner and the
earliest at the fast one. The modulus port is the block's longest path,
from the modulator's output register through the fb tree and an output
buffer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack
     - 0.124 ns
     - 1.680 ns
   * - Hold slack
     - 0.289 ns
     - 0.106 ns
   * - Modulus port after fb
     - 2.327 ns (latest)
     - 0.621 ns (earliest)
   * - Standby current
     - 34.4 uA
     - 31.6 uA
   * - Cells, area
     - 2037 cells in 18966 um2, tap cells included
     -
   * - Routing violations
     - 0
     -

4. Loop
=======

The loop is a type-II, third-order charge-pump loop. The filter's R is two
res_high_po segments of 6.6 kohm and a closed LVT switch, C1 is fourteen MIM units (30.0 pF) and the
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

The fractional mode needs a crossover near 1.2 MHz to 1.4 MHz for its
modulator's noise, so the loop has a second setting, selected by ``en_frac``.
R rises by a factor a and Icp falls by a squared, with a squared = 10, so the
zero, the third pole and the crossover all move down by a and the phase
margin stays. The search and the first lock run in the integer setting, and
``pll_ctrl`` raises ``en_frac`` on entering TRACK in fractional mode.

The filter's third res_high_po segment (1.41 um by 125.2 um, 28.7 kohm at tt)
sits between the two 6.6 kohm segments and C1, and a transmission gate
across it shorts it while ``en_frac`` is low. The gate sits on the C1 side,
so its channel charge lands on 30 pF and reaches vctrl only through R. It
is an LVT pair (NMOS 10/0.15 um, PMOS 20/0.35 um), because standard devices
with VDD on their gates both ran near threshold at mid-window, where the
gate read 7.4 kohm at tt and -40 C and 22 kohm at ss and -40 C. In a DC
sweep of the filter alone from 0.15 V to 1.55 V (design run, outside the
benches) the LVT gate's resistance peaks at mid-window at 375 ohm to
387 ohm at tt, 534 ohm to 775 ohm at ss and 261 ohm to 299 ohm at ff over
-40 C to 125 C, under 3.5 % of R, and it is counted in the integer
setting's R below. The pump keeps 8 of its 80 PMOS source units (1:1 with
the bias diode) and 4 of its 40 NMOS units, and the other units' gates are
passed from pg and ng and parked at the rails while ``en_frac`` is high.
The replica branch, the steering switches, their dummies and the dummy
buffer serve both settings.

The table gives both settings at each corner's own temperature (schematic,
bench pfdcp, design run of commit 24cc67b at tt and of commit 730a0d6 at
ss and ff). Icp is again the current that an added phase offset steers, at
mid-window. The runs at ss and ff had 27.88 um and 126.3 um segments, which
gave R 1.2 % higher at tt, before the segments were shortened so that the
closed switch leaves R at 13.4 kohm.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - R, integer and fractional
     - 13.39 kohm, 42.34 kohm
     - 16.30 kohm, 51.22 kohm
     - 11.30 kohm, 35.72 kohm
   * - R ratio
     - 3.162
     - 3.142
     - 3.162
   * - UP and DN, both switches on, fractional
     - 45.55 uA, 45.59 uA
     - 36.32 uA, 36.42 uA
     - 57.17 uA, 57.12 uA
   * - Current ratio, both switches on
     - 9.894
     - 9.888
     - 9.903
   * - Icp at mid-window, fractional
     - 41.5 uA
     - 46.2 uA
     - 42.4 uA

The bias block makes the VDD/R reference with a follower that passes Iref
straight into the sink diode, so no PMOS mirror adds error and the pump's
branch tracks the filter's R. By design estimate, not a bench figure, its
reference node sits near 1.35 V and drifts by about -1.5 mV/C, because the
follower's Vgs of about 0.6 V falls by 0.11 %/C. A beta multiplier of 4/4 um NMOS units at 10 uA biases the
tails of the two references' amplifiers. The window comparators are clocked
and take no bias current.

The multiplier's start-up compares two currents. A copy of the K = 1 branch
(two 4/4 um NMOS units on the multiplier's gate line) pulls the start node
down against a fixed pull-up, an LVT PMOS of 0.42/10 um whose gate is the
inverted enable. With no current in the multiplier the pull-up wins, the start node
rises and an injector passes current from the PMOS gate line into the NMOS
gate line. Once the multiplier runs, the copy can sink 12 uA to 38 uA
against the pull-up's 1.5 uA to 3.9 uA, at least 3.2 times as much, so the
start node falls within 31 mV of vss and the injector is off. These
figures come from DC runs of the bias block alone, outside the benches, at
tt, ss and ff at -40 C and 125 C and at the four corner crossings
(schematic, commit 53b52fb).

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
setup after fb's rising edge. The next change, at least 0.59 ns after the
next fb edge, always comes after edge 5.

Inside each of its runs, the divider bench sweeps the modulus at the
oscillator's fastest setting of the corner and temperature, after a
run-in at N = 32. N takes the values 36, 28, 36, 29, 35, 30, 34, 31, 33
and 32, one for every divider cycle. Each bit is driven by a
sky130_fd_sc_hd__buf_2 cell of the kit through the port's 100 um wire
estimate, and the sources are placed so that the port changes 2.33 ns and
0.62 ns after fb in turn, the slow and fast clock-to-output times of the
control logic's modulus port in its routed block (bench flow, design run of
e8062bc, section 3). The bench
prints as ``modulus_errors`` the divider cycles whose input count differs
from the N given at their own fb edge, with the port's least and greatest
delay after fb (``modulus_fast_ns``, ``modulus_slow_ns``) and the least
time from the port's last change to edge 3 (``modulus_setup_ns``). The
table gives the sweep and the speed search of the same runs (schematic
counters with the extracted presc45, bench divider, design runs of
fe3691a).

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
     - 4.390 GHz
     - 0
     - 0.620 to 2.331 ns
     - 0.114 ns
     - 6.364 GHz
     - 45.0 %
   * - tt, 125 C
     - 4.342 GHz
     - 0
     - 0.613 to 2.327 ns
     - 0.154 ns
     - 6.167 GHz
     - 42.0 %
   * - ss, -40 C
     - 4.259 GHz
     - 0
     - 0.670 to 2.385 ns
     - 0.044 ns
     - 4.877 GHz
     - 14.5 %
   * - ss, 125 C
     - 4.207 GHz
     - 0
     - 0.655 to 2.367 ns
     - 0.124 ns
     - 4.916 GHz
     - 16.8 %
   * - ff, -40 C
     - 4.517 GHz
     - 0
     - 0.589 to 2.307 ns
     - 0.128 ns
     - 7.963 GHz
     - 76.3 %
   * - ff, 125 C
     - 4.482 GHz
     - 0
     - 0.592 to 2.311 ns
     - 0.138 ns
     - 7.533 GHz
     - 68.1 %

The slow port time leaves 44 ps before edge 3 at ss and -40 C, the least
margin of the sweep. The flow's slow time is the standard cells' slow
corner with its 5 % derate, beyond the ss devices that the counters run
on here, so the two are not the same corner.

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
oscillator's drift at fixed vctrl from 40 ns to 0.12 us (``drift_mhz_us``).
The twin judges no row and costs about 140 CPU-seconds at tt, so it runs
only under ``make loop-drift`` (``INTACT_DRIFT=1``), and the sign-off run
prints a note in its place. The twin reads its own kick offsets with vctrl held, because vctrl's jump
at the kick lifts the varactor gates in the main run and not in the twin
(failures, section 7.11). ``prestep_cycles`` counts the cycles held within
25 ps just before the step. Before the pump's bias ran under en_bias, the pump started with a
net UP current for about 100 ns, and the loop left its reference by up to
160 ps in the first 60 ns (failures, section 7.2). With the bias settled
before en_cp, design runs held 40 cycles within 25 ps before the step at tt
(N = 32) and 39 at ss with N = 31, where the earlier start held none.

``doc/plots/lock_tt.png`` shows the run at tt (schematic with the extracted
presc45, bench loop, clean-clone CI run of c6ec20d, drawn by ``scripts/plot_lock.py``).
The table gives the loop's figures at each corner from the clean-clone CI
run of c6ec20d (schematic with the extracted presc45), whose main runs gave
the same figures as the design runs of abea3f5. The drift row comes from
those design runs and from ``make loop-drift``, which read the same.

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
     - 8.1 ps
     - 1.9 ps
     - 9.9 ps
   * - Mean edge error, last 20 cycles
     - 6.9 ps
     - 0.5 ps
     - 8.3 ps
   * - Cycles within 25 ps before the step
     - 29
     - 40
     - 40
   * - Drift at fixed vctrl after the start (make loop-drift)
     - 2.49 MHz/us
     - 0.14 MHz/us
     - 3.07 MHz/us
   * - Model against transistors
     - 12.5 %
     - 6.6 %
     - 6.2 %
   * - Supply power
     - 19.5 mW
     - 15.9 mW
     - 23.9 mW

The filter's zero at 0.40 MHz leaves a slow tail after the step, so the mean
error over the last 20 cycles still holds part of the step, which the
model's own step run puts at 3.7 ps, -0.3 ps and 4.2 ps at tt, ss and ff.
The pfdcp bench at mid-window, where the loop locks, reads 0.6 ps, -5.9 ps
and 4.4 ps (clean-clone CI run of 1df72f3). Without the step's tail the
loop's error lies 2.6 ps, 6.6 ps and 0.3 ps from it, so at ss the pfdcp
bench misses a mechanism of the loop, and that stands in ``signoff/pending``.
The drift at fixed vctrl is over its 0.5 MHz/us target at tt and ff and
stands in ``signoff/pending`` (failures, sections 7.3 and 7.11).

The same bench at N = 31 (``INTACT_NSEL=1``, as ``make loop-n31`` runs it)
was run outside CI on the netlists of b5018e3 with this release's bench
(2026-12-24, schematic with the extracted presc45). The table gives its
figures.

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
     - 9.4 ps
     - 1.8 ps
     - 11.3 ps
   * - Mean edge error, last 20 cycles
     - 8.1 ps
     - 0.3 ps
     - 9.5 ps
   * - Cycles within 25 ps before the step
     - 40
     - 39
     - 40
   * - Drift at fixed vctrl after the start
     - 2.71 MHz/us
     - 0.68 MHz/us
     - 2.83 MHz/us
   * - Model against transistors
     - 24.9 %
     - 43.3 %
     - 28.6 %
   * - Time step
     - 6.5 ps
     - 6.5 ps
     - 6 ps

The loop holds its mean error within 10 ps at every corner at N = 31. The
model's step response differs from the transistors' by 25 % to 43 % at
N = 31, against 6 % to 13 % at N = 32. The row ``model_agreement`` judges
N = 32, and the difference at N = 31 stands in ``signoff/pending``.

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
The stand-in divider counts the stand-in oscillator's digital edges
directly, because a bridge that read ck only at the run's time points
spread the divided edges over 9.6 ps (failures, section 7.10). vctrl then
moved 0.38 mV, 0.60 mV and 0.37 mV over the last 20 cycles at tt, ss and
ff, against 4.34 mV at tt with the bridge (schematic, bench settle, design
runs at commit 53b52fb).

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
clean-clone CI run of 1df72f3).

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0.25 V
     - Error at mid-window
     - Error at VDD - 0.30 V
     - Worst spur
   * - tt
     - -2.8 ps
     - 0.6 ps
     - 1.5 ps
     - -75.8 dBc
   * - ss
     - -12.1 ps
     - -5.9 ps
     - -9.1 ps
     - -70.8 dBc
   * - ff
     - 2.7 ps
     - 4.4 ps
     - 4.5 ps
     - -82.0 dBc

At ss and 0.25 V the error is over the 10 ps design target, and it stands
in ``signoff/pending``. The specification's limit is 25 ps. Design runs on
the netlists of b5018e3 read -12.1 ps there at 125 C and -11.1 ps at 27 C,
so the error follows the slow models and not the temperature. The net
charge a cycle at zero offset is +2.3 fC to +2.8 fC at ss, which is UP's
excess, while UP and DN match within 0.03 % in DC. Wider weak-fall devices
on dn in the PFD, wider weak-rise devices on up, and wider DN switches with
their dummies were tried. The wider DN switches brought the integer setting
within 10 ps at tt and ss, but took the fractional setting to 34.2 ps at tt
and 73.7 ps at ss at 0.25 V, over its 25 ps limit, so none was kept. The
figures of each attempt are in ``signoff/pending``.

The bench runs the same points in the fractional setting, with ``en_frac``
held high from the start, and its row figures ``spe_ps`` and ``spur_dbc``
are the worse of the two settings, which the bench's output names. The
fractional runs start from the same tank pre-roll, take nine cycles with
the second offset read four cycles after the move, and place the first
offset 16 ps later than the integer runs, because their zeros lie late. At
tt a run of ten cycles with the integer runs' offsets read 19.7 ps, 10.2 ps
and 17.8 ps (design run on the circuits of commit 8c6fb6d), so the reading moves by up to
4.8 ps with the offsets at which the charge is taken. The table gives the
fractional setting (schematic, bench pfdcp, clean-clone CI run of 1df72f3).

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0.25 V
     - Error at mid-window
     - Error at VDD - 0.30 V
     - Worst spur
   * - tt
     - 23.0 ps
     - 12.2 ps
     - 13.0 ps
     - -89.3 dBc
   * - ss
     - 21.9 ps
     - 12.5 ps
     - 12.1 ps
     - -87.7 dBc
   * - ff
     - 19.1 ps
     - 17.0 ps
     - 12.4 ps
     - -89.1 dBc

The error is positive at every point, over the 10 ps design target and
under the specification's 25 ps, and it stands in ``signoff/pending``. At
tt and 125 C the fractional setting reads 30.4 ps at 0.25 V (design run on
the netlists of b5018e3), over the 25 ps limit. That point is not one that
the pfdcp bench signs off, and it stands in ``signoff/pending`` too. The
net charge a cycle that sets it is about the integer setting's, so against a
tenth of the current it moves the zero ten times as far (INTACT failures and
fixes, section 9.2). The ripple is a tenth or less of the integer
setting's, and the spur stays under -87 dBc.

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

Over 16 mismatch samples at tt the error runs from 3.0 ps to 18.7 ps, the
worst in sample 5 (clean-clone CI run of 1df72f3), against the
specification's 25 ps. The mismatch samples run the integer setting
alone, which the bench finds from the model header's mismatch switch and
prints. The fractional setting adds 52 to 62 CPU-seconds a run, so the 16
samples would add about 14 CPU-minutes to a signoff run that is already
over its 180 CPU-minute budget. Its spread over mismatch is not known, and
it stands in ``signoff/pending``. The UP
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
temperature, supply). The divider divides by N = 28 + m, where m is the
control logic's 4-bit modulus, with its measured delay. The PFD and pump take the measured UP and DN currents against vctrl
and the reset pulse, so their mismatch is the circuit's own. The filter
integrates its state equations with the varactors' load added to C2. The
comparators sample vint on cmp_clk against their measured trip points, and
the bias rises first-order with its measured start-up time. Concurrent
assertions hold vint between 0.25 V and VDD - 0.30 V through the drift runs,
and count a wake with ``cal_valid`` set that searches.

The model bench measures the blocks at its corner through the corner's own
models (``python/intact/modelfit.py``) and writes the parameter file that
the model reads. At the corner's temperature and supply, bands 0, 8, 16, 24
and 31 are measured on the whole vctrl grid and every other band at VL,
mid-window and VH. The other points of those bands take a curve shape
interpolated in code between the five. Bands 0 and 31 are measured again at
-40 C, 27 C and 125 C and at 1.71 V and 1.89 V. The other bands there are
scaled by their ratio, which lay within 0.15 of a band step of a full table
in the runs that checked it.
The pump's currents come from the charge of PFD cycles with the feedback in
step, 25 ps late and 25 ps early, each held for five cycles with vctrl
held. The pump's dummy-buffer and replica loops still move the charge by
1 % to 5 % a cycle when it is read, which stands in ``signoff/pending``. At the
corner's own temperature they are measured at 0.25 V, VL, mid-window, VH and
VDD - 0.30 V. At the other two of -40 C, 27 C and 125 C they are measured at
VL, mid-window and VH, and the rest of each row is the corner's row scaled by
a ratio linear in vctrl. The fit no longer measures the pump past that
range, and the model's current there has not been checked against the
transistors (``signoff/pending``). The pump's output isolation is fitted from its
admittance with the amplifiers running. The filter is fitted
from its admittance, and the varactors' load from 20 mV steps on vctrl with
the tank running. The model then runs its scenarios: cold starts at -40 C
and 125 C, drift ramps from each temperature end with vint at each window
edge and the same with a supply step from 1.89 V to 1.71 V, N changed from
32 to 31 and back, standby and wake, and the fractional cold starts
described below.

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

In fractional mode the model builds ``rtl/sigma_delta.sv`` inside
``pll_ctrl`` from the same source as the logic bench, clocked by the
divided edge. The divider model reads the modulus port three q4 cycles
(12 oscillator cycles) after each divided edge and divides the cycle that
the edge starts by it, as the programmable counters do, so the code that
the modulator makes on an fb edge sets the cycle that follows that edge.
The ``divider_model`` parameter ``LATENCY`` is 0 for that read, 1 for a
read at the edge (one divider cycle late) and 2 for one cycle more. While
``en_frac`` is high the pump model's UP and DN currents are multiplied by
0.1 and the filter's R by 3.162 (a^2 = 10). These are the design ratios of the fractional setting
(42.4 kohm against 13.4 kohm, 8 of 80 UP and 4 of 40 DN units), not a
measurement, because the switched setting is not in the netlists that the
fit measures. The fit writes them to the parameter file as
``frac_setting``, and the bench prints a note that says so.

The model bench runs a cold start with band search in fractional mode at
two settings, each at -40 C and 125 C. The table lists them.

.. list-table::
   :header-rows: 1

   * - Setting
     - N_INT, FRAC
     - Output
     - Run length
   * - near one third
     - 31, 0x555555
     - 3.916667 GHz
     - 80 us
   * - near an integer (within 2^-10)
     - 32, 0x003C00
     - 4.000114 GHz
     - 400 us

``frac_lock_us`` is judged as ``cold_lock_us`` is, and is the worst of the
four runs. The search runs at the integer setting with the modulator on,
and ``en_frac`` rises on entering TRACK, 2.05 us before lock. The phase
error of the PFD pairs after lock stayed within 0.60 ns in every run, under the
1 ns bound that the judgement holds, because the third-order modulator
moves the divided edge by up to two oscillator periods.

The output's mean frequency is the least-squares slope of the oscillator's
cycle count against time at the divided edges, where the model knows the
oscillator's phase exactly. It is taken from 10 us after lock to the run's
end (at least 50 us). ``frac_freq_ppm`` is its largest difference from the
programmed frequency over the four runs. ``frac_spur_dbc`` is the largest
phase-modulation sideband of the output in the near-integer runs, from the
phase at the divided edges over at least 380 us with a Hann window. It
covers offsets from 10 kHz to 15.6 MHz, because the trace keeps one edge
in four, and a tone beyond that folds into the span. The pump's UP/DN
mismatch is the fitted one at the run's mean vctrl and temperature, the
same in both settings because both currents are scaled alike, and the
bench prints it with the sideband.
``pm_deg`` is the worse of the two settings, each taken over the same
cases, with the fractional setting at N = 31.333 and 32.001. Because R
rises by a and Icp falls by a^2, the loop gain keeps its shape at a
frequency a times lower, and only the pump's output isolation differs.

The table gives the figures of the model bench at each corner (model, design
runs of commit c6c7169). The fractional runs took about 4.5 CPU-seconds a
corner. The whole bench took 491 s at tt, 427 s at ss and 498 s at ff on a
busy shared machine, where the pump's fit alone took 228 s to 280 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - frac_lock_us (limit 10 us)
     - 8.93 (near, 125 C)
     - 9.89 (both, -40 C)
     - 7.01 (third, both)
   * - frac_freq_ppm
     - 0.0032
     - -0.0026
     - 0.0072
   * - frac_spur_dbc, offset
     - -39.6 dBc, 114.5 kHz (-40 C)
     - -49.7 dBc, 114.5 kHz (125 C)
     - -31.7 dBc, 114.3 kHz (-40 C)
   * - UP/DN mismatch used
     - 12.6 % at 0.90 V
     - 0.8 % at 0.61 V
     - 30.1 % at 0.75 V
   * - sideband at the other temperature
     - -51.6 dBc (125 C)
     - -54.0 dBc (-40 C)
     - -45.5 dBc (125 C)
   * - pm_deg, integer setting
     - 56.6 deg
     - 56.0 deg
     - 57.0 deg
   * - pm_deg, fractional setting, crossover
     - 56.9 deg, 1.44 MHz
     - 56.4 deg, 1.37 MHz
     - 57.3 deg, 1.58 MHz

The sideband sits at the fraction's offset, FRAC/2^24 times the reference
(114.4 kHz), inside the fractional loop's bandwidth. It follows the fitted
mismatch: the PFD and pump give the error a gain that differs by sign when
UP and DN differ, which folds the modulator's noise into a tone at that
offset. The fitted pump at tt and -40 C gives 456 uA UP against 399 uA DN
at 0.83 V, against 447 uA and 432 uA at 27 C, and at ff and -40 C about
553 uA against 408 uA at 0.75 V. The pfdcp bench reads UP and DN with both
switches on within 0.02 % at the corner's own temperature (section 4) and
is not run at -40 C at tt or ff, so the fitted mismatch there is not
checked by a second bench.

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

In the noise run at tt of f8a7734 (schematic, design run) the sensitivity
function's rms was 0.369 and its mean 0.030, from 2.38 pC of tank charge at
0.75 V amplitude, and four kicks repeated at twice the charge moved the phase
within 0.85 % of twice as far. The free-running oscillator came to
-104.1 dBc/Hz at 1 MHz. The pump's share uses the fit's reset pulse of
312 ps and Icp of 432 uA, the lesser of UP and DN at the lock point, read
after the pump's own loops have followed. The integrated jitter is 0.762 ps.

``doc/plots/phase_noise_tt.png`` shows the phase noise by source
(estimate, schematic, bench noise at tt, design run of f8a7734, drawn by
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
     - 0.738 ps
     - 93.9 %
   * - Oscillator tail and its mirror
     - 0.148 ps
     - 3.8 %
   * - Reference refbuf
     - 0.061 ps
     - 0.6 %
   * - Feedback refbuf
     - 0.061 ps
     - 0.6 %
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

In fractional mode a third-order MASH 1-1-1 modulator at 125 MHz sets the
divider's modulus every cycle, and the loop runs at its fractional setting,
with the filter's R times a and Icp divided by a^2 (a^2 = 10). The same
noise run estimates this mode's jitter from its own data, with no further
simulation. The setting is taken as the run's fitted loop with R times 3.162
(42.4 kohm) and Icp divided by 10 (43.2 uA), with C1, C2 and the pump's
isolation unchanged, and is not measured on the circuits' fractional
setting. The modulator's quantization noise at the divider, referred to the
oscillator's phase, is (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^(2(L - 1))
rad^2/Hz with L = 3, two-sided, and it reaches the output through the closed
loop as the reference edges do. The modulator moves the feedback edge by up
to 1.9 oscillator periods about its mean, so the pump's noise flows for
longer than the reset pulse. The bench runs the modulator from empty
accumulators for 8192 cycles at twelve fixed fractions and takes the longest
mean on-time, the reset pulse plus the mean magnitude of the phase error:
500 ps at a fraction of 0.25, against 312 ps in integer mode. The pump's
noise with both switches on is applied over the whole on-time, although only
one branch is on during the phase error. The output units' own noise falls
with the number of units left on (its power over a^2), and the rest of the
pump and its bias, which reach the output through the units, fall with the
square of the current (power over a^4). The filter resistor's noise is taken
at R times a, and the oscillator and the refbufs keep their integer-mode
noise behind the narrower loop. At the lock point the model gives this
setting 57.9 deg of phase margin at a 1.43 MHz crossover (tt, mid-window
only).

The estimate leaves out the pump's UP and DN mismatch, which folds the
modulator's noise down to low offsets and makes fractional spurs, the
switches of the fractional setting and the sampling of the PFD, besides the
blocks that the integer budget leaves out.
``doc/plots/phase_noise_frac_tt.png`` shows the fractional phase noise by
source (estimate, schematic, bench noise at tt, design run of f8a7734, drawn
by ``scripts/plot_noise.py``). The table gives each source's share from the
same run. The integrated jitter is 1.23 ps, against the specification's
2.0 ps.

.. image:: plots/phase_noise_frac_tt.png
   :width: 80 %

.. list-table::
   :header-rows: 1

   * - Source, fractional mode
     - Jitter alone
     - Share of the variance
   * - Pump, during the on-time
     - 0.944 ps
     - 58.9 %
   * - Modulator's quantization noise
     - 0.642 ps
     - 27.2 %
   * - Oscillator tail and its mirror
     - 0.410 ps
     - 11.1 %
   * - Filter resistor R times a
     - 0.187 ps
     - 2.3 %
   * - Every other oscillator group
     - 0.078 ps
     - 0.4 %
   * - Reference refbuf
     - 0.034 ps
     - 0.1 %
   * - Feedback refbuf
     - 0.034 ps
     - 0.1 %
   * - Bias through the pump mirror
     - 0.012 ps
     - under 0.1 %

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
block parks at a rail while its enable is low, except the TSPC latch nodes
of the swallow and program counters, which float while q4 is held low. The
table gives each state's enables and the wait before the next state.
clk_seq is clk_ctl after the standby clock gate of ``pll_ctrl``.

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

In RESET and STANDBY a latch-based clock gate stops clk_ctl to every flop
of the control side but the standby synchroniser and the flop that holds
the gate open after a write. A register write opens the gate for its own
edge, which stores it, and the next. The modulator's fb domain is still in
standby, because the divider is off.

The table gives the standby currents and the bias start at each corner and
temperature, from the startup bench (schematic with the extracted presc45,
design runs at commit 9e19a27 for tt and 53b52fb for ss and ff, whose
netlists are the same). The bench holds every enable low with the band code
held and the reference running at 125 MHz through 50 ohm, reads the mean
supply current over five reference cycles, and then raises en_bias. The
bench starts from the typical corner's solution scaled to the supply, which
leaves the counters' latch nodes near a rail, so the gates that they drive
are off. After a power-up those nodes start between the rails and the gates
conduct, so at -40 C the standby current is far above the table until
leakage brings them to a rail, which takes a long time there. ``settle_us``
is the time from en_bias until icp, ivco, vb and vbl stay within 1 % of
their final values, and the injector's share is the start-up injector's
current at the end over the beta multiplier's branch. clk_out_p, clk_out_n
and ck_div sit within 0.3 mV of vss in standby at every point (design
runs).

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
     - 0.46 us
   * - ss
     - 0.09 uA
     - 1.0 uA
     - 0.80 us
     - 0.64 us
   * - ff
     - 0.22 uA
     - 26.6 uA
     - 0.32 us
     - 0.35 us

The injector's current at the end is under 1.1e-14 % of the branch at
every point (same runs). At the four corner crossings of section 13, each
run at -40 C and 125 C, the injector's share stays under 1.9e-13 % and the
bias starts within 0.80 us (bench startup, design runs on the netlists of
commit 53b52fb). The limits are 50 uA for standby, 1.5 us for the bias start and 1 %
for the injector. ``pll_ctrl`` draws 34.4 uA at its slow corner (1.60 V)
and 31.6 uA at its fast corner (1.95 V) in standby, from the routed block's
power report with only clk_ctl running at 62.5 MHz, the gate closed and the
inputs still (routed layout, bench flow, design run of e8062bc), against
50 uA.

The wake bench starts refbuf, PFD, pump, filter, bias and varactors in lock
with the tank held at its common mode. The loop is closed through a
behavioural oscillator and divider: the feedback edge's delay integrates the
frequency error Kvco (vctrl - v0) / 4.0 GHz, with the lock band's Kvco at
mid-window from the pfdcp bench (189, 164 and 196 MHz/V at tt, ss and ff),
and drives the program counter's output stage as a smooth clock. Through
the lock part v0 follows vint, so the loop finds its zero-charge offset in a
few cycles, and v0 is held from eight cycles before the entry. The
oscillator's phase is held from the entry until en_cp rises, so the
reference and the feedback meet the PFD in phase. Every enable falls on one
clk_ctl edge. After 1 us of standby en_bias rises, en_vco and en_div follow
1.536 us later and en_cp 0.256 us after that.

``kick_mv`` is the largest move of vctrl's 1 ns mean, up to 0.5 us after
en_cp, from its level over the last eight cycles before the entry, and
``droop_mv`` the same move at the end of standby. The table gives both
(schematic with the behavioural oscillator and divider, bench wake, commit
973af7d, design runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Kick, -40 C
     - Kick, 125 C
     - Droop, -40 C
     - Droop, 125 C
   * - tt
     - 2.1 mV
     - 2.1 mV
     - -20.8 mV
     - -14.3 mV
   * - ss
     - 8.0 mV
     - 0.8 mV
     - -15.0 mV
     - -10.5 mV
   * - ff
     - 0.6 mV
     - 1.3 mV
     - -27.7 mV
     - -18.8 mV

The limit for the kick is 10 mV. At en_cp's rise vctrl sits within 0.5 mV
of its level before the entry at every point, so the varactor charge that
leaves in standby returns with vb. At ss and -40 C the locked loop hunts by
about 3 ps from cycle to cycle, which swings the 1 ns mean of vctrl by up to
6.6 mV before the entry and after the wake alike. Judged against the 1 ns
mean at the entry alone, that point reads 12.8 mV (failures, section 8.3).

The same bench also raises ``en_frac`` in lock, as ``pll_ctrl`` does on
entering TRACK in fractional mode. The closed loop locks in the integer
setting for 28 cycles with every enable high, v0 is held from eight cycles
before the change, and ``en_frac`` rises half a reference cycle after an
edge. ``setting_mv`` is the largest move of vctrl's 1 ns mean over the
0.5 us after the change, from its level over the last eight cycles before
it, against a 10 mV budget. At tt it read 8.5 mV at 125 C and 4.9 mV at
-40 C, both about 6 ns after the change, from the switches' charge on the
filter and on the pump's gate lines (schematic with the behavioural
oscillator and divider, bench wake, commit f8297d3, design run). To hold its
CPU time near half a minute a corner, the bench now runs the change at
125 C alone. Over the 0.5 us the loop moved the feedback by 4.2 ps of the
larger static offset that the fractional setting locks at. The lock part
left vint moving by 0.16 mV/us before the change. ss and ff were not run.

13. Corner crossings
====================

Each block's shortest bench was run once outside CI at four crossings of
the specification's ranges that no sign-off corner holds: ss at 1.71 V and
-40 C with high passives, ff at 1.71 V and 125 C with low passives, ss at
1.71 V and 125 C with low passives, and ff at 1.89 V and -40 C with high
passives (``benches/crossings.toml``, ``make crossings``). The benches were
osc, divider, pfdcp (nominal, both loop settings), model, cycles, startup
and wake. ``doc/crossings.rst`` holds every figure, generated by
``scripts/crossings_table.py`` from the runs of 2026-12-23 on the schematic
with the extracted presc45: osc on the netlists of commit 6498f77, and the
other benches on those of fe3691a, which differ from 6498f77 by the
programmable counters and the fractional loop setting and not in the
oscillator's cells.

Seven results miss their limit there, and each stands in
``signoff/pending``:

- At ss with low passives the slowest band reaches 3.877 GHz at -40 C
  against at most 3.875 GHz, because slow transistors with low MIM
  capacitance is the tank's fastest pairing. Bank units of 4.6 um met it in
  an earlier release but took cold_lock at ss to 9.89 us, so the bank stays
  at 4.4 um (INTACT failures and fixes, section 6.2).
- The ten-cycle bench cannot start at ss and -40 C, because the whole-deck
  start scales the bias from tt and leaves the tail starved (section 6.4 of
  the same document).
- The ten-cycle bench counts 32 at both ff crossings but reads no
  correction. At ff, 1.71 V and 125 C its start leaves the loop 1.02 ns off
  lock, and at ff with high passives 28.8 ps off with smaller charge
  steps than in the runs of 2026-12-22, which corrected.
- The fractional setting's static phase error reads 31.0 ps at ff, 1.71 V
  and 125 C against 25 ps; the integer setting reads 3.7 ps there.
- The wake kick reads 11.8 mV at ss with low passives and -40 C.
- The model's phase margin is 52.5 degrees at ff with high passives, in
  the integer setting at band 1 and 125 C, against 55 degrees; the
  crossing runs of 2026-12-22 gave 62.1 degrees there.

The closest of the rows met were the divider's headroom at ss with low
passives (6.2 % against 5 %), the fractional cold lock (9.89 us against
10 us) and reach_high at ff with high passives (4.081 GHz against 4 GHz).
The modulus sweep counted every cycle at every crossing.

14. Simulation cost
===================

Each bench prints its own CPU time as ``cpu_s``. The table gives the CPU
time of the clean-clone CI run of c40b43a, in which the benches shared 8
cores, and for its first ten minutes shared them with the corner crossing
runs of section 13, with each run's cap.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - Cap a run
     - All runs
   * - osc
     - 6
     - 123 s
     - 120 s
     - 678 s
   * - divider
     - 6
     - 213 s
     - 120 s
     - 776 s
   * - pfdcp, both loop settings at the corners
     - 19
     - 261 s
     - 60 s
     - 2404 s
   * - loop, with the model's fit and comparison
     - 3
     - 1604 s
     - 1080 s
     - 4388 s
   * - cycles
     - 3
     - 172 s
     - 180 s
     - 482 s
   * - settle
     - 3
     - 223 s
     - 180 s
     - 644 s
   * - model
     - 3
     - 457 s
     - 300 s
     - 1333 s
   * - noise
     - 1
     - 255 s
     - 300 s
     - 255 s
   * - startup
     - 6
     - 58 s
     - 60 s
     - 308 s
   * - wake
     - 6
     - 84 s
     - 60 s
     - 420 s
   * - logic
     - 1
     - 92 s
     - 120 s
     - 92 s
   * - flow
     - 1
     - 513 s
     - 900 s
     - 513 s

The benches of ``signoff/intact.toml`` took 204.9 CPU-minutes in all, the
faults' reruns 33.1 and the prescaler's configuration 8.3, 246.3 in all
against a budget of 180 for the whole run. Every loop, pfdcp, model and
settling run, the divider runs at tt and 125 C and at ff and -40 C, the
wake runs at 125 C, which also run the loop setting change, and one osc
run went over their caps. Against the clean-clone CI run of b4828aa
(158.6 CPU-minutes for the benches) the fractional mode added the pfdcp
bench's second setting (about 55 s a corner), the divider's modulus sweep
(18 s to 26 s a run), the model's fractional runs, the wake bench's setting
change and the modulator in the logic and flow benches (the flow from
259 s to 513 s), while the osc, cycles and loop fits were cut (below).
The overruns and the whole run's total stand in ``signoff/pending``.

The loop bench's cost by part comes from two single-core runs at tt
(schematic, bench loop), of 2203771 and of 0cd576e, whose transistor figures
are the same. Between them the model's light fit was cut to the step's own
band on the grid, bands 0 and 31 at mid-window, and the pump and varactor
rows on the grid segment around the step's vctrl with one point either side,
because the step never leaves that band or segment. Its model_error_pct was
11.321 % before and 11.319 % after. Each part is timed from its files, and
the parts add up to the run's cpu_s within 35 s. The machine's load moved the
shorter runs by up to a third between the two, so the table is read part by
part.

.. list-table::
   :header-rows: 1

   * - Part of the loop run at tt
     - 2203771
     - 0cd576e
   * - lock point, first solutions and corner bias
     - 16 s
     - 12 s
   * - kick runs, two rounds of 6 ns
     - 24 s
     - 13 s
   * - pre-rolls, 48 ns and 64 ns
     - 163 s
     - 111 s
   * - drift twin, 0.12 us
     - 140 s
     - 139 s
   * - main run, 0.94 us
     - 1017 s
     - 973 s
   * - model's light fit
     - 142 s
     - 85 s
   * - model build and comparison, with the rest
     - 34 s
     - 32 s
   * - whole run (cpu_s)
     - 1536 s
     - 1364 s

The main run alone nearly fills the loop's cap of 1080 s. It takes 146690
steps, one every 6.4 ps on average, so its cost is set by the 6.5 ps step and
the run's length.

A single-core model run of 0cd576e at tt (schematic, bench model) took
437 s, of which 257 s went to the pump fit, 116 s to the oscillator rows and
about 33 s to building and running the model. The pump fit's top step of 20 ps cannot be
raised, because 30 ps moved its UP currents by up to 10 % and 40 ps by up to
46 %. The osc bench measures the rail point on band 0 only, since no other
band's rail point enters a figure. At tt and -40 C its tuning runs took 67.5 s
against 73.2 s (schematic, bench osc, 1567f24 against 2203771), with every
figure the same. A tuning plot drawn from such a run ends the curves of
bands 1 to 31 at VDD - 0.30 V.

The model fit now measures fewer points (section 9). Five bands are run
on the whole vctrl grid and the other 27 at VL, mid-window and VH, and the
pump runs 11 transients in place of 21. The table gives single-core runs of
the model bench before and after the change (schematic, abea3f5 against
319c329) on a machine shared with other runs. Each was run twice at tt, and
the machine's load made the difference between the two.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole run
     - Pump fit
     - Oscillator rows
   * - tt
     - 420.9 s and 507.8 s, now 264.1 s and 266.8 s
     - 229.1 s and 283.2 s, now 122.9 s and 119.8 s
     - 123.0 s and 143.2 s, now 76.1 s and 80.2 s
   * - ss
     - 456.8 s, now 261.5 s
     - 271.2 s, now 131.8 s
     - 116.5 s, now 64.1 s
   * - ff
     - 449.9 s, now 275.5 s
     - 250.7 s, now 124.8 s
     - 123.4 s, now 73.8 s

Every figure that judges a row came out the same at all three corners, as
listed below. The points that the fit no longer runs were chosen by running
the model's scenarios again on tables of a whole fit with those points
replaced as the new fit replaces them. Leaving out the oscillator's rail
point as well moved cold_lock at ss from 9.697 us to 8.737 us, and a pump
ratio from VL and VH alone moved pm_deg at ff from 56.867 deg to 56.492 deg,
so both stay. With the bank slip fault applied to a copy, the model bench of
319c329 at tt read cold_lock 39.993 us against 10 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cold_lock_us
     - 8.737
     - 9.697
     - 5.857
   * - pm_deg
     - 56.2618
     - 55.1716
     - 56.867
   * - frac_lock_us
     - 8.929
     - 9.889
     - 7.009
   * - drift_band_changes, drift_lock_losses, wake_searches, assertion_failures
     - 0
     - 0
     - 0

The pump fit still takes about 11 s a transient, because its 20 ps top step
sets the number of steps, and the Verilator build takes about 30 s of every
run, so the model bench stays near 270 s against its share of 150 s.

The pump's floor and ceiling enter only the reach of the two bands chosen
for lock, so the osc bench now reads every band across the window alone and
reads those two bands at the floor and ceiling in a short session of their
own. Single-core runs at tt (schematic, bench osc, abea3f5 against the
change) took 137.4 s against 100.1 s at -40 C and 129.0 s against 96.6 s at
125 C, with the tuning session at 74.1 s and 73.2 s against 40.5 s and
39.0 s, and every printed figure the same. A tuning plot drawn from such a run shows the other bands
over the window only.

Every operating point of the osc bench's tuning sessions failed its direct
Newton solve at tt and went on to gmin stepping, so the bench now starts
them there (ngspice's noopiter). Single-core runs (schematic, bench osc,
69a5ea2 against the change) took 100.1 s against 85.8 s at tt and -40 C,
96.6 s against 83.6 s at tt and 125 C, 108.8 s against 95.2 s at ff and
-40 C and 83.5 s against 79.4 s at ss and 125 C, with every printed figure
the same at all four points. The tuning session of 96 points took 40.5 s
and 39.0 s against 35.5 s and 34.9 s at tt (-40 C and 125 C), and the
machine's load makes up part of each difference.

The settling run uses KLU as its linear solver. settle.locked stayed 1 at
tt, and the other figures moved by the solvers' rounding, the error before
the step from 2.89 ps to 2.97 ps at tt among them, while every fit figure
stayed the same. The run stayed locked at ss and ff. The table gives the
runs at all three corners, each cell with the default solver's figure first
and KLU's second (schematic, bench settle, abea3f5 against the change,
single core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling run, s
     - Bench cpu_s
     - mean_error_ps
     - edge_error_ps
     - vctrl_move_mv
   * - tt
     - 237.9 / 169.2
     - 262.9 / 193.1
     - 3.343 / 3.244
     - 4.104 / 3.871
     - 0.542 / 0.584
   * - ss
     - 192.9 / 165.3
     - 215.3 / 185.8
     - -4.023 / -3.970
     - 4.385 / 4.567
     - 0.509 / 0.566
   * - ff
     - 191.2 / 185.3
     - 214.8 / 212.5
     - 4.606 / 4.683
     - 5.393 / 5.407
     - 0.425 / 0.309

The same divider delay run took 11.6 s and 12.3 s in the two ff runs, so
the machine ran about 6 % slower for the second, and the saving at ff is
nearer 9 %. The whole transistor decks keep the default solver, because KLU
refuses their .ic cards and loses the divider's first solution.

The divider's speed search now judges a probe failed at the first look
after a missing feedback edge was due, one frame and two input cycles after
the last edge, where it waited 1.3 frames before. A correct divider's edge
always comes one frame after the last, so every probe keeps its verdict.
Single-core runs at tt and at ss and 125 C (schematic, bench divider,
abea3f5 against the change) gave every figure and every probe's verdict the
same. A failing probe ended 0.25 frames earlier unless a period one or two
cycles too long had ended it first: four of five at tt and -40 C, three of
five at tt and 125 C and four of four at ss and 125 C. That is about 3 s
to 4 s a run. The runs' own cpu_s (133.7 s against 105.4 s at tt and -40 C,
255.7 s against 224.0 s at tt and 125 C) mostly shows the machine's load,
because the probes that did not change ran up to a third faster in the
second run.

The cycles bench built its reference grid up to 1 s before it kept the
first few edges, which took about 24 s between the pre-roll and the main
run. It now builds the grid only past the judged cycles. Its runs at tt
(schematic, bench cycles, 0cd576e and 0f81eb6) took 209 s and 135 s with
every figure the same, and the machine's load gave the rest of the
difference.

The pfdcp bench's cost by part comes from two single-core runs at tt
(schematic, bench pfdcp), of abea3f5 and of ec76ce0, each part timed from
its files. The locked runs take nearly all of it. Each is about 11,400
steps of at most 10 ps, at 3.4 Newton iterations a step, and three quarters
of its time goes to evaluating the devices. The spur and the reset pulse
come from these runs and from the idle runs, with no run of their own.

.. list-table::
   :header-rows: 1

   * - Part of the pfdcp run at tt
     - abea3f5
     - ec76ce0
   * - band search and Kvco runs (oscillator decks)
     - 4.9 s
     - 4.5 s
   * - pump operating points
     - 3.0 s
     - 2.4 s
   * - idle runs at -40 C and 125 C, 2 cycles
     - 7.8 s
     - 5.6 s
   * - tank pre-rolls, 100 ns at each point
     - 7.7 s
     - 5.9 s
   * - integer setting, 14 cycles at each point
     - 114.6 s
     - 71.2 s
   * - fractional setting, 9 cycles at each point
     - 74.5 s
     - 51.7 s
   * - whole run (cpu_s)
     - 212.7 s
     - 141.8 s

Between the two runs the bench's decks moved to the KLU solver, and a
transient that stalls now runs again only for the points it left short. A
run of abea3f5 at tt made at another hour took 185.4 s, so up to 27 s of the
difference is the machine's load. KLU stalls on the varactor model more
often than the sparse solver (7 of the 16 mismatch samples against 3), and
in sample 2 it stalled at every step. A point that stalls under KLU is
therefore run again with the sparse solver at the same step before any
finer step, which gives that point the sparse solver's figures. Before the
change, one stall ran all three points again, and sample 12 took 270.2 s
against 135.3 s after. The row figures before and after the
change are given below (schematic, bench pfdcp, runs of abea3f5 and
ec76ce0). Samples 2 and 3 of abea3f5 come from ``signoff sim``, and every
other sample was run alone through the bench with signoff's header for it.

.. list-table::
   :header-rows: 1

   * - Row figure
     - abea3f5
     - ec76ce0
     - Tenth of the margin
   * - spe_ps at tt
     - 23.026 ps
     - 23.027 ps
     - 0.197 ps
   * - spe_ps at ss
     - 21.866 ps
     - 21.872 ps
     - 0.313 ps
   * - spe_ps at ff
     - 19.088 ps
     - 19.089 ps
     - 0.591 ps
   * - spur_dbc at tt
     - -75.77 dBc
     - -75.77 dBc
     - 3.08 dB
   * - spur_dbc at ss
     - -70.84 dBc
     - -70.83 dBc
     - 2.58 dB
   * - spur_dbc at ff
     - -81.98 dBc
     - -81.98 dBc
     - 3.70 dB
   * - spe_ps, worst of 16 samples (sample 5)
     - 18.751 ps
     - 18.747 ps
     - 0.625 ps

Over the 16 samples the largest change was 0.22 ps, in sample 16, whose
error is 9.9 ps. The three changes over 0.1 ps (samples 3, 12 and 16) are
at points that were read at a finer step before, together with a point
that stalled, and are now read at 10 ps. The nominal runs at tt, ss and ff
took 548 CPU-seconds before and 420 after, and the 16 samples 37.7
CPU-minutes before and 28.2 after.

The integer setting then read each offset five cycles after the feedback
moved instead of six, which shortens its runs from 14 cycles to 12. The
charges are read less settled, and a point's zero moved by up to 0.69 ps
(mismatch sample 7 at 0.25 V). The row figures of the nominal runs did not
move by more than 0.12 dB, since spe_ps there is the fractional setting's.
The row figures before and after are given below (schematic, bench pfdcp,
runs of ec76ce0 and of the change on it, samples run alone as above).

.. list-table::
   :header-rows: 1

   * - Row figure
     - Six cycles
     - Five cycles
     - Tenth of the margin
   * - spe_ps at tt, ss and ff
     - 23.027, 21.872 and 19.089 ps
     - 23.027, 21.872 and 19.089 ps
     - 0.197, 0.313 and 0.591 ps
   * - spur_dbc at tt, ss and ff
     - -75.77, -70.83 and -81.98 dBc
     - -75.82, -70.93 and -82.10 dBc
     - 3.08, 2.58 and 3.70 dB
   * - spe_ps, sample 5 (worst of 16)
     - 18.747 ps
     - 18.363 ps
     - 0.625 ps
   * - spe_ps, sample 7
     - 17.331 ps
     - 17.725 ps
     - 0.767 ps
   * - spe_ps, sample 9
     - 15.191 ps
     - 15.565 ps
     - 0.981 ps
   * - spe_ps, sample 11
     - 15.772 ps
     - 15.538 ps
     - 0.923 ps
   * - spe_ps, sample 6
     - 14.744 ps
     - 14.657 ps
     - 1.026 ps

The other 11 samples were not run with the change. Their errors lie at or
under 14.2 ps, so none could become the worst with a move of this size. The
runs at tt, ss and ff took 119.6 s, 116.8 s and 122.8 s against 141.8 s,
143.1 s and 134.6 s, and samples 5 and 7 took 75.7 s and 81.4 s against
91.9 s and 105.3 s, and samples 6 and 9 took 76.0 s and 75.0 s against
95.7 s and 96.1 s.

This change was undone. With the PFD pass-gate fault applied, the high
point at ff read two charges five cycles after each move whose slope was
near zero, the offset recentred from them fell 291 ns away, and the bench
stopped with no figure, so the fault was no longer caught (clean-clone CI
run of c6ec20d). The integer setting reads six cycles after each move
again.

15. Open items
==============

``signoff/pending`` lists every row that is not met and every case that is
open, each with its figure, reason and attempts. In this release they are:

- the loop bench's start, whose oscillator drifts by several MHz/us at fixed
  vctrl while the varactor gates and vb settle;
- the pfdcp bench's nominal error at ss and 0.25 V, over the 10 ps design
  target;
- the seven results that miss their limit at the corner crossings
  (section 13);
- the noise budget's scope, which leaves out the PFD, the prescaler, the
  counters and the output buffer's own edge jitter;
- the runs over their CPU caps and the whole run over its budget
  (section 14);
- the fractional jitter estimate's loop setting, which is scaled from the
  fitted integer loop and not measured on the fractional setting's
  circuits, and the pump mismatch that it leaves out;
- the model's fractional loop setting, which takes the design ratios and
  not a measurement, and its near-integer sideband, -31.7 dBc at ff and
  -40 C with the fitted pump's 30 % UP/DN mismatch there (section 9).
