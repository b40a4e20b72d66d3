.. ---------------------------------------------------------------------------
.. failures.rst : design and bring-up failures, causes and fixes
.. ---------------------------------------------------------------------------

==========================
INTACT failures and fixes
==========================

1. Bring-up of the behavioural loop
===================================

The loop was first closed at tt with the phase-domain oscillator and divider
of ``behavioural/`` and an event-driven PFD and pump. Each failure below was
seen in that loop, and each fix is in the files as they stand.

1.1 Oscillator 13 % fast
------------------------

The first stand-in integrated its frequency on a 1 F capacitor and squared
sin(2 pi phase) with B-sources. It ran at 4.53 GHz where its table gave
4.00 GHz. ngspice pasted
a brace expression such as ``{s3-s2}`` into the B-source text without
parentheses, so ``{s3-s2}*x`` was evaluated as ``s3 - s2*x``. Every
compound expression in a B-source is now a named ``.param``.

1.2 Time step collapsed at the preset voltage
---------------------------------------------

The pre-roll advanced 56 ns in ten CPU minutes. The tuning table's hinges
were step functions, and vctrl was preset exactly on one of them, so Newton
toggled between the two slopes. The hinges are rounded over 5 mV.

1.3 Twenty Newton iterations a time point
-----------------------------------------

The event-driven PFD used 1 ps delays and 10 ps output edges, which forced
breakpoints on every edge and about 25 iterations a point. The delays are
10 ps and the edges 20 ps, which cut the iterations fourfold.

1.4 Repeated time points
------------------------

ngspice writes a breakpoint twice in ``wrdata`` output, which the edge
finder refused as time that does not rise. The reader keeps the later of two
equal rows.

2. Swapping blocks for transistors
==================================

The swaps were run at tt with the loop bench (``benches/loop.py --variant``).
The all-behavioural loop locked in 20 CPU seconds. The PFD, pump, reference
buffers, bias and comparators were then swapped together (variant
``detector``). The divider was not swapped on its own: the divider and the
oscillator went to transistors together (variant ``transistor``), and that
loop locked.

2.1 Transistor PFD and pump ran past 30 minutes
-----------------------------------------------

With the PFD, pump, reference buffers, bias and comparators on transistors
and the B-source oscillator still in place, the 1.2 us run did not finish in
30 CPU minutes. The same deck with the oscillator replaced by a pulse source
needed 2.5 Newton iterations a time point, and with the B-source oscillator
5.5. Its output depended on ``time`` and on a phase node, so every point
began from a poor prediction. The oscillator stand-in is now an XSPICE
``d_osc`` phase accumulator with its tuning table in the deck, and the
divider stand-in an edge counter (``d_fdiv``), each with every delay set.
The behavioural loop then ran in 20 s instead of 54 s.

2.2 Limit cycle with the first pump
-----------------------------------

With the PFD and pump on transistors and the stand-in oscillator, the loop
fell into a limit cycle near 7 MHz, with feedback errors of up to 600 ps.
At every reset overlap, when UP and DN were both on, vctrl rose by 0.1 V to
0.3 V in a quarter of a nanosecond, about 700 uA of net current. That pump
shared one amplifier between its dummy and replica branches. The later pump
has a matching amplifier and a separate dummy buffer, and the PFD and pump
alone with it, at a fixed 40 ps error, moved vint by the expected 17 fC a
cycle. The whole transistor loop then locked. The ``detector`` swap was not
run again with the later pump.

2.3 Operating point at ss and ff
--------------------------------

The whole deck's operating point does not converge at ss (1.71 V, 125 C) or
ff (1.89 V, -40 C). Dynamic and true gmin stepping, source stepping and the
transient fallback all fail, while tt converges. Dropping any one of the
pump, the divider or the oscillator lets it converge, and neither extra
iterations, KLU, a shunt resistance, node sets on the varactor gates nor an
enabled pump helped. The loop bench therefore stops before its transient at
those corners. This failure is open, and ``lock_every_corner`` stands in
``signoff/pending``.

2.4 Overflow messages from the varactor model
---------------------------------------------

The kit's varactor model evaluates cosh in a B-source, which overflows on a
far Newton iterate of the operating point. ngspice prints an error, rejects
the iterate and goes on. The run wrapper failed every such run until it
learned to pass exactly that two-line message, and the loop deck sets the
bias nets first so that the first iterate is near.

2.5 Tank harmonic on vctrl
--------------------------

vctrl carries about 0.1 V of the tank's second harmonic through the
varactors, because only 0.10 pF of MIM and the wire shunt it. A single sample
a cycle aliased that ripple into the lock judgement. vctrl is now averaged
over 1 ns ahead of each reference edge.

3. Blocks
=========

Each note below was seen in a block's own simulations at the corner named.

3.1 Oscillator
--------------

- The standard pfet at l = 0.35 um has a threshold near 1 V, so the first
  tail mirror gave 1.2 mA. The mirror uses low-threshold devices.
- A PMOS tail with a large low-threshold PMOS pair drifted 45 MHz over
  temperature at ss and lost 18 % of swing at 125 C. The core has an NMOS
  tail and a standard PMOS pair at l = 0.15 um.
- cap_var_lvt fingers of 5 x 0.5 um had a Q of 2 to 3 at 4 GHz. The fingers
  are 3 x 0.25 um.
- The osc bench first stepped vctrl within one transient, and the drift read
  4.6 MHz or 38 MHz depending on the path, because the varactor gates settle
  slowly. Each point starts from its own operating point.
- The buffer failed to toggle at ss, 125 C. It is a chain of fanout two.
- The kit's varactor model can stall a transient when its cosh overflows (ff,
  125 C, vctrl at VH). The osc bench runs such a point again with a 3 ps
  step.

3.2 Divider
-----------

- The first E-TSPC core failed at 4.0 GHz at ss, -40 C. Its node a carried
  the q4 buffer behind a 1 um pfet and needed two clock phases to rise. q4 is
  taken from na and the pfet is 2 um.
- ck_div swung only 0.26 V to 1.73 V at 4.6 GHz into the core's clock gates.
  The core has a local clock inverter.
- Two inverters in the local clock turned a 57 % duty cycle into 73 %. The
  clock has one inversion.
- The core divided by 3 below 3 GHz at ff, 125 C, because the n-latch stack
  shared charge into its held node. The clocked nfet is next to the output,
  at a cost of about 8 % of fmax at ss, -40 C.

3.3 Bias and comparators
------------------------

- pfet_01v8 at l of 0.25 um or more has a threshold near 1 V, and the first
  bias fell to 12 uA. The analog PMOS devices are low-threshold.
- ``mult=`` on a kit device scales only its mismatch, so every mirror ratio
  came out 1:1. Ratios use ``m=``, with ``mult=`` where mismatch matters.
- With en low the supply drew 250 uA to 320 uA through the amplifier's input
  pair. The divider's switch is at the top and the amplifier loads are pulled
  to vdd.
- The oscillator reference loop fell to 43 degrees of margin twice, once from
  a wide input pair and once from large sink gates. The pair is smaller and
  the mirror stays at w = 8 um, l = 2 um.
- The real vco_core diode put ivco 26 % high at ff, -40 C. The sink is
  cascoded.
- The SR latch loaded the StrongARM outputs by their state, which gave 22 mV
  of hysteresis. Equal inverters sit between them.
- The ladder switch's 850 ohm pulled VH 9 mV low. The switch is wider.
- Two instances in window_cmp shared a name, which ngspice accepted while
  their models differed. They are renamed.

3.4 Resistor width outside the kit
----------------------------------

The filter's R, the bias block's reference resistors, the pump's
compensation resistor and the comparator ladder were first drawn as
res_high_po of w = 1 um. The model accepts any width, but the kit's device
generators offer res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so
that resistor could not be laid out. They are all 1.41 um wide, with their
lengths set from an ngspice sweep at tt so that each value is unchanged.

3.5 PFD and pump
----------------

- One amplifier held both the dummy and the replica, so the unused current
  drove it to a rail. There is a matching amplifier and a dummy buffer.
- The amplifier's offset was 24 mV to 54 mV at 125 C, from short mirrors.
  The mirrors are at l = 1 um, and mismatch is now under 0.5 %.
- The matching loop and the dummy node oscillated near 8 MHz at 125 C with
  the filter attached. The dummy buffer has four times the tail current.
- Random UP/DN mismatch had a sigma of 2.55 %, set by the small replica. The
  NMOS units are 8/1 and the replica is one fifth, for a sigma near 1 %.

4. Loop at every corner, pump, logic and model
==============================================

Each note below was seen while the loop was brought up at ss and ff, the PFD
and pump bench was built and the model was fitted. The run that showed it is
named where one was kept.

4.1 Start of the whole deck at ss and ff
----------------------------------------

The whole deck's operating point does not converge at ss and ff (section 2.3).
The loop and cycles benches now solve the same deck with the typical models,
which the bench makes by rewriting the corner's model header, scale every node
by the corner's vdd over 1.8 V and hold it with ``.ic``. Only the devices'
internal nodes are then left for the operating point, and it converges at
every corner. A sub-deck of bias, reference buffers, PFD, pump and filter
still fails its own operating point at ss, so the pfdcp bench starts from
``.ic`` at rest.

4.2 Pump enable transient
-------------------------

After en_cp rises, the pump's gate line ``pg`` slews from vdd to its bias at
about 9 V/us and the DN source's gate starts about 65 ns later, so for about
100 ns the loop sees UP alone. At tt the feedback error reached -584 ps and
the 1 ns mean of vctrl swung from 0.48 V to 1.13 V before the step. The loop
bench now runs with the pump enabled from the first solution. The enable
itself is unchanged, so every real enable costs about 120 ns, which the
sequencer's 0.26 us VCO wait covers.

4.3 Start kick on the varactor gates
------------------------------------

An ``.ic`` of vdd/2 plus and minus 0.2 V on the tank moved the AC-coupled
varactor gates by about 0.2 V, which relax with a 53 ns time constant and
drifted the frequency by 0.2 % over 200 ns. The tank now starts at its rest
point plus and minus 0.05 V, with the slow nodes' offsets taken from a pump-off
pre-roll. As the swing grows the varactors also pump charge into vctrl, so
the preset is corrected from vctrl's start value less vctrl - vint.

4.4 Reference edge lost at ss
-----------------------------

The divider's start-up glitch at ss gave two feedback edges 2 ns apart, and
the reference that follows the pre-roll's edges lost one. The reference's
high time now shortens when the next edge is close.

4.5 Count of 33 and 31 at ff
----------------------------

The ten-cycle bench counted tank edges between feedback edges, and at ff the
feedback delay wandered across a tank edge, which read as 33 then 31. The
count bounds now sit half a tank period from the tank edges, so a real
miscount still shows. At N = 31 the counters' first program cycle differs,
so the judged cycles start one divider cycle later.

4.6 Tank harmonic into the pump's switches
------------------------------------------

The varactors put 0.15 V to 0.24 V peak to peak of the tank's second
harmonic on vctrl (loop bench at tt, ss and ff). The ripple raises the
oscillator's frequency by 0.19 % to 0.28 % against vctrl on a quiet source,
which is under 1 %, so no filter was added at the varactors. Switching the
pump's large source nodes onto that ripple shared a charge that followed the
tank's phase, and moved the static phase error by 14 ps over the tank's phase
at tt. The switches now drive an internal node isolated from vctrl by 500 ohm
and 0.3 pF, and the phase effect fell to 0.2 ps to 0.9 ps at tt and 1.3 ps
at ss. With 2 kohm the node lifted 15 mV to 25 mV on a phase error's charge
and the sources near their limits lost current (-32 ps at ss, VDD - 0.30 V).
The injected ripple moves UP by -0.6 % and DN by +0.6 %.

4.7 Break before make in the steering pairs
-------------------------------------------

The UP and DN steering pairs broke before they made, with 35 mV to 80 mV
glitches on the source nodes. The PFD's output drivers now fall strongly and
rise weakly on up and upb, and the reverse on dn and dnb. Glitches of about
50 mV remain.

4.8 Channel charge of the switches
----------------------------------

Switch channel charge tilted the static phase error from +2 ps at 0.25 V to
-17 ps at VDD - 0.30 V at ss. Half-size dummies (three PMOS units, one NMOS
unit) on the output node take the charge back.

4.9 Static phase error over mismatch
------------------------------------

Between pulses the dummy buffer carries the difference of the UP and DN
currents, and its input offset reached 23 mV at vctrl = 0.25 V in one mismatch
sample. Forcing dum equal to the output node brought that sample from 65.8 ps
to about 11.6 ps. Near 0.25 V and VDD - 0.30 V the charge against offset
also falls to 55 % to 65 % of Icp, because the sources near their limits
lose current. Wider buffer pairs at 1.5 times the current cut the worst of
one set of draws from 47.1 ps to 37.7 ps, but raised the nominal error at
ss to 13.2 ps and had no loop run, so they were not taken. The attempts and
their figures are in ``signoff/pending``.

4.10 Phase margin where drift takes vctrl
-----------------------------------------

The model's first fit gave 53.6 degrees at tt and 41.6 degrees at ff, both at
vctrl near 0.38 V, where the drift runs take vctrl and Kvco falls to 59 to
94 MHz/V. The crossover there fell to about 1 MHz, against a filter zero at
0.8 MHz. R rose from 10.3 kohm to 13.4 kohm and C1 from 19.3 pF first to
38.6 pF. The margin then met the row at every corner, but the loop's slow
tail (R C1 near 0.5 us) left the phase-step run at ss unsettled. C1 is now
30.0 pF, with the zero at 0.40 MHz.

4.11 Search decisions on an unsettled loop
------------------------------------------

With the slower filter, a cold start at ss and 125 C ended in cal_fail. Forty
cycles after a band change vint was still 0.9 V from its final value, so a
band that was too fast read as too slow, and the search went the wrong way.
The search now waits 56 cycles (0.9 us, about 2.5 of the loop's slow time
constants), and the bias wait is 48 cycles, so a cold start still locks in
about 6 us.

4.12 Fitting the model
----------------------

- A DC sweep of the pump fell back to gmin stepping at every point, and a
  static current with one switch on rails the matching loop. The fit takes
  the currents from the charge of PFD cycles with the reference ahead, in
  step and behind, one transient a vctrl level, with ``trtol=1``, because the
  default read the charges up to 10 % off.
- A vctrl staircase in one transient did not settle within 10 ns a step, so
  each level has its own transient.
- The divider's delay was first traced to the latest ck_div edge before q4,
  one oscillator period short, because ck_div to q4 takes longer than a
  period. The trace goes through the prescaler core's node ``a``.
- The oscillator and counters together fail their operating point at ss and
  ff, so the divider's delay comes from the divider's own deck.
- A ``.ic`` seed on the tank decays before the tail current rises, so a
  steady 0.2 uA drive at 4 GHz stands in for the tank's noise in the start-up
  run.
- The comparators' decisions are mixed over 3 mV to 12 mV near VL, so the
  trip point is taken by the count of decisions.

4.13 The model in Verilator
---------------------------

- Phase errors came out in whole nanoseconds, because Verilator 5.046
  truncated ``$realtime`` inside a larger expression. Every time read goes
  through one function.
- A run aborted with "missed a time slot". The divider read the frequency at
  the end of its 1 ns step, so a rising frequency pushed the phase past N and
  gave a negative delay. The frequency is taken at the step's start.
- A comment that began with the word Verilator was read as a pragma and
  stopped the build. It is reworded.
- At ss the search went the wrong way while the bias start was modelled as a
  step at 1.39 us. The bias now rises first-order, the pump current scales
  with it, and the oscillator and comparators start at its half-way point.

4.14 Control logic
------------------

- lock showed for one cycle outside TRACK, on entering standby and in manual
  mode. The detector now also looks at the next state.
- The slip case first counted the sticky lol as a new loss of lock. The
  testbench flags only a new rise of lol.

4.15 Settling run and divider bench
-----------------------------------

- The settling run with 4 GHz stand-ins took five times the time points of
  the same deck at 125 MHz and passed 224 CPU seconds. The fitted tuning
  table is divided by N/2 and the stand-in divider divides by 2. The phase
  accumulator integrates frequency, so every feedback edge stays in place.
- Enabling the pump during the settling run moved vctrl from 0.84 V to about
  1.1 V (section 4.2). The run enables the pump from its operating point.
- The varactor load read at one instant swung from 0.52 pF to 1.17 pF with
  the phase of the ripple. It is averaged over the last nanosecond.
- The divider bench's search stopped at 8.0 GHz, so 7.96 GHz at ff was the
  search's ceiling. It now goes on to 12 GHz and prints ``fmax_bound`` when
  a result is only a bound. At ff and -40 C the divider counts to 9.97 GHz.

5. Drawn prescaler
==================

Each note below was seen while presc45 was drawn by ``layout/presc45.py``
and run through ``signoff run signoff/presc45.toml``.

5.1 Speed after extraction
--------------------------

The first drawing counted to 3.63 GHz at ss and -40 C, against 5.74 GHz for
the schematic and 4.26 GHz for the oscillator's fastest setting there. Its
wiring added 42.5 fF, 2 to 5 fF on each core node. Runs with the extracted
capacitances scaled by hand showed that halving node a's alone gained 10 %,
the flip-flops' inner nodes together 5 % and ckl 4 %, and that coupling
between nets that switch against each other (a to ckl, a to na) cost more
than their length. The channel's track order was changed to keep a away from
ckl and na, and the islands were turned so that outputs face their loads.
These brought the wiring to 37.7 fF and the speed to 4.22 GHz, still short of
the oscillator. On that drawing's extracted netlist, every device widened
1.5 times gave 4.92 GHz and the core's alone 4.99 GHz, so the core was
widened and the swallow bit and the q4 buffer keep their widths. The final
drawing of the wider core counts to 4.96 GHz (16.5 % headroom).

5.2 DRC and LVS
---------------

- The q4 buffer's first chains were written with gate and drain exchanged,
  and lvs left a, na and nq unmatched. The chains were corrected.
- A gate's li1 stopped 5 nm short of its mcon (ct.4), and the PMOS and NMOS
  gates of one net, 0.09 um apart, drew overlapping mcons (ct.1). The li1
  covers the landing, and one cut serves each cluster of a net's tap-offs.
- Two via1 cuts of one net overlapped because their positions differed by a
  rounding error (via.1a). Positions are rounded to 1 nm.
- Two met2 runs of zb 0.39 um apart left a gap under the spacing rule, and a
  0.125 um notch opened between a contact's via pad and a track landing
  (m2.2). A landing bridges the first, and short runs are drawn at pad width.
- An mcon landing and a via landing of xa were 0.01 um apart (m1.2). The gap
  is filled.

5.3 Loop start on the extracted prescaler
-----------------------------------------

With the extracted presc45 in the loop, the tt run's first feedback frame was
three oscillator cycles shorter than its pre-roll's (second feedback edge at
9.27 ns against 10.01 ns), because the main run's start solution left the
prescaler's dynamic nodes in another state. The reference edges follow the
pre-roll, so the loop started 748 ps off, was still 62 ps off at the step,
and model_agreement was missed at tt (100.6 %) and ss (47.4 %).

Fix, first part: the main run takes the divider's nodes (prescaler, swallow
and program counter) from the pre-roll's start state instead of its own
first solution. The tt loop then held 25 cycles within 5.7 ps before the step and
locked, but model_agreement stayed at 92.5 % (tt) and 47.4 % (ss).

Second cause: the comparison put the model's step at the transistors' step
time plus a fixed 1 us, while the model's reference grid has a phase of its
own. Which model cycle took the step depended on that phase: at tt the model
stepped one reference cycle late (8.2 ns) and at ss 3.4 ns late, and the
difference at the step edge alone was 180 ps of the 200 ps step. It had
passed before only because the grids happened to fall closer. Fix, second
part: the model reports its first late reference edge, and its trace is
moved to put that edge's PFD pair on the transistors' step edge.

Third cause, found in the next clean-clone CI run: tt gave 22.0 %. The
bench reckons the step edge from a reference delay measured in the
pre-roll, 12 ps after the edge in the trace, so the late edge fell among the
ten cycles before the step; and after the shift the model's late pair sat on
step_at within rounding, so it could fall there too. Either puts a 200 ps
value into a ten-cycle mean, 20 ps or 10 % of the step. Fix: the step edge
is the trace's edge nearest step_at, and the cycles before are taken half a
period ahead of it. On that run's traces model_error_pct is 12.0 % at tt,
13.5 % at ss and 7.5 % at ff, unchanged when step_at is moved by 60 ps
either way.

6. Logic flow, noise budget and corner crossings
================================================

These were found while the control logic went through the OpenROAD flow
and each block's shortest bench ran at the corner crossings (``make
crossings``).

6.1 Unsynchronised standby pin
------------------------------

The flow's constraints showed that the standby pin went straight into the
sequencer's next-state logic, although the system drives it with no clock
of its own. Fix: standby enters through a two-flop synchroniser like the
comparator outputs, and the SDC takes it out of the APB port budgets. The
logic bench's standby cases still pass, because they wait four cycles.

6.2 Lowest band above 3.875 GHz with low MIM capacitance
--------------------------------------------------------

At ss, 1.71 V and -40 C with the resistors and capacitors at their low
corner, the slowest band ran at 3.878 GHz with vctrl at VL, 3.4 MHz above
the reach_low limit. Slow transistors with low MIM capacitance is the
fastest pairing of the tank, and no sign-off corner holds it.

Attempt: the bank's MIM units went from 4.4 um to 4.6 um a side (about 9 %
more). The crossing then reached 3.823 GHz, and every osc row still held at
tt, ss, ff and the other crossings. With the model refitted to that bank,
and with the 20 um start-up pull-up of section 6.3 in the same netlists,
cold_lock at ss rose to 9.89 us against 10 us, and the logic bench's search
at tt kept band 8 with vint settling 6 mV below VL, because both samples
came while vint was still falling through the window. A longer confirming
wait would cost about 0.9 us of cold lock, which ss no longer had. The bank
went back to 4.4 um, and the crossing stands in ``signoff/pending``.

6.3 Beta multiplier start-up left on at -40 C
---------------------------------------------

The start-up pull-up, an LVT PMOS of 0.42/4 um, outruns its pull-down at
-40 C, so the start node stays at 0.84 V at ff and at 1.49 V at ff with
high resistors. In the second case the injector stays on and adds current
to the beta multiplier.

Attempt: the pull-up's length went to 20 um. The start node then sat at
34 mV at ff with high resistors and 16 mV at ss and -40 C, and the bias
still started within 0.5 us at both. In the whole run the settling run at tt
then ended with vctrl moving 5.14 mV over its last 20 cycles against 5 mV
(3.07 mV before), so the pull-up went back to 4 um.

Fix: the release compares currents instead of device strengths. Two 4/4 um
NMOS units on nbeta, a copy of the K = 1 branch, pull the start node down
against an LVT PMOS of 0.42/10 um whose gate sits at vss, and the injector
is 1/0.5 um. Once the multiplier runs, the copy can sink 12 uA to 38 uA
against the pull-up's 1.5 uA to 3.9 uA, at least 3.2 times as much. In the bias block alone the start
node then sat at 9 mV to 31 mV at tt, ss and ff at -40 C and 125 C and at
the four corner crossings (DC design runs). The startup bench gave an
injector share under 1.1e-14 % and a start within 0.80 us at tt, ss and ff
at both temperatures, and under 1.9e-13 % and 0.80 us at the four corner
crossings (design runs on the netlists of commit 53b52fb). The settling run's
move was its stand-in divider's, not the bias's (section 7.10).

6.4 Loop start with the bias scaled from tt
-------------------------------------------

The ten-cycle bench at ss and -40 C fails with too few divider edges in its
pre-roll. The whole-deck start scales the tt solution by the corner's vdd
over 1.8 V and holds every node with ``.ic``. That puts ivco at 1.069 V
against 0.901 V at the corner's own operating point, and vb at 1.278 V
against 1.208 V at ss. The bias drifts back at about 1 mV/ns with the tail
starved, and the tank decays before the divider can count.

Attempt: the bias block's nodes and the tail mirror's were only guessed
with ``.nodeset``, so that the first solution put them at the corner's own
operating point. The ten-cycle bench at ss and -40 C then counted 32 with
both corrections right, but in the whole run the loop at ff held no cycle
within 25 ps before the step (29.8 ps against 14 cycles before), and the
loop at ss still ended 33.5 ps off. The start went back to holding every
node, and the crossing stands in ``signoff/pending``.

6.5 Oscillator start-up fit too short at ss and -40 C
-----------------------------------------------------

The model fit reads the tank's start-up time from a 30 ns run, and at ss,
-40 C and 1.71 V the swing was still growing at 30 ns (28.3 ns to settle,
against 20.4 ns at ss and 125 C). Fix: an unsettled run is repeated once at
60 ns.

7. Lock at every corner, mismatch and the pump's gain
=====================================================

These were found while the loop was brought to lock at ss, the static
phase error was taken over mismatch, and the model's pump was set against
the pfdcp bench. The figures come from design runs on the schematic with
the extracted presc45, at the corner named, unless a CI run is named.

7.1 Low varactor group's bias drifted after a start
---------------------------------------------------

The loop at ss ended 30.6 ps off and unlocked, with the end error scaling
with C1, as a type-II loop shows while it tracks a frequency ramp. The low
varactor group's gates were biased from a 50/150 um resistive tap of vb,
about 34 kohm, through 18 kohm into about 2.3 pF each. In a pump-off run at
ss that bias fell 44 mV with a time constant near 0.35 us, and the
oscillator at fixed vctrl got about 7 MHz faster over the first
microsecond.

Attempt: a tap of ten units a side (3.4 kohm) with 70 uA more in vb's
branch. The loop then locked at ss (-8.7 ps), but the tap drew 73 uA from vb
and halved vb's temperature slope, from 1.48 mV/C to 1.02 mV/C. The
oscillator at 125 C moved 14 MHz down, and the model's run from 125 C to
-40 C with the supply stepped from 1.89 V to 1.71 V lost lock in band 8,
with vctrl at 0 V.

Fix: vbl comes from its own Vgs multiplier in the bias block, a copy of vb's
with the same nfet, current and divider load, set at 0.75 vb. vb's divider
went from 206/150 um to 69/50 um, so that its own 11 uA load replaces the
tap's. A DC run of the bias block and the varactors at tt gives vb at
1.4448 V, 1.3425 V and 1.2012 V at -40 C, 27 C and 125 C (1.4478 V,
1.3453 V and 1.2038 V before) and vbl within 3 mV of 0.75 of the old vb.
Both nodes have a source impedance near 3 kohm to 4 kohm. The model bench
at tt then held every drift row with a phase margin of 57.7 degrees.

7.2 Start transient of the loop bench
-------------------------------------

At every corner the main run drifted up to 160 ps from its reference within
the first 60 ns and took about 0.15 us to recover, so at ss the phase step
at 0.2 us met a loop still 30 ps to 36 ps off. A second pre-roll whose
reference pin copied fb, with the pump on from its first solution, showed
the cause. With the PFD seeing identical edges, vctrl still rose 150 mV in
30 ns, so the pump starts with a net UP current of 15 uA to 20 uA for about
100 ns, which is the same gate line as its enable transient
(section 4.2).

Attempt: that pre-roll as the main run's start, with the reference copying
fb up to the pre-roll's last edge. The oscillator, free of the loop, ran
1.4 % fast when the reference took over, and no cycle was held before the
step at tt or ss. It was dropped.

Fix: the phase step moved to 0.32 us. At N = 32 the loop then held 21, 13
and 27 cycles within 25 ps before the step at tt, ss and ff. At N = 31 at
ss it was still 29.6 ps off at the step, which stands in
``signoff/pending`` until the pump's enable is made clean.

7.3 Drift at fixed vctrl read with vctrl free
---------------------------------------------

The loop bench's drift twin first ran the main run's start with the pump
off and vctrl free. vctrl then sat 45 mV to 90 mV above vint, because the
pump's output with en_cp low sources a few microamperes, and the figure
read vctrl's own movement through the local gain (7.0 MHz/us at tt,
19.5 MHz/us at ff). Fix: the twin holds vctrl at the preset with a source.

It then reads 5.8 MHz/us at tt, 6.8 MHz/us at ss and 11.2 MHz/us at ff,
against 0.5 MHz/us. The varactor gates start about 20 mV below vb after
the kick, and vb and the gates recover together with a time constant near
60 ns (vb's 4 kohm and the gates' 20 kohm into 4.6 pF). Starting vb and vbl
at their operating point and reading the gates' kick 16 ns to 24 ns after
the start over three rounds gave 4.9 MHz/us at tt, at about 60 CPU-seconds
more, and was not kept. The twin was then cut to 0.12 us for its CPU time.
Over that shorter span the early part of the decay reads 9.9 MHz/us at tt,
10.2 MHz/us at ss and 21.2 MHz/us at ff (clean-clone CI run of b4828aa).
The figure stands in ``signoff/pending``.

7.4 Pump charge read before its loops followed
----------------------------------------------

The model's fitted pump gave 434 uA UP and 409 uA DN at tt mid-window, and
the pfdcp bench's charge slope 466 uA, on the same netlists. Each change of
the mean charge a cycle steps vctrl through R, and the pump's dummy-buffer
and replica loops take about eight cycles to follow. The pfdcp bench read
its charges one to three cycles after each change, which put its slope
10.5 % high at mid-window and 17 % low at 0.25 V, and the fit read the
second cycle of each offset.

Fix: the fit holds each offset for five cycles and reads the last, and the
pfdcp bench reads each offset six cycles after the change. Scratch decks
with the filter, the varactors driven at the tank's swing and vint held,
run for 10 to 14 cycles an offset, came within 4 % of the fit with vctrl
held, so the filter and the tank's ripple are not what separated the two.
At tt the fit gives 442.6 uA UP and 430.9 uA DN at mid-window and the pfdcp
bench 434.1 uA, with 325.8/326.4 uA against 323.9 uA at 0.25 V and
301.7/290.8 uA against 290.2 uA at VDD - 0.30 V. Read eight cycles after
each change, the pfdcp slope at mid-window is 421.9 uA, 2.9 % lower, at
1.2 times the CPU time.

7.5 Static phase error over mismatch
------------------------------------

The single-stage dummy buffer carried the UP and DN difference between
pulses through its offset (section 4.9), and four of 16 samples exceeded
25 ps. The buffer now has a cascoded complementary first stage with l = 2
mirrors and 16 um2 and 32 um2 input pairs, and an output stage with a
1.5 pF Miller capacitor. The source and sink share their drains, which
halves the drain area on the source nodes, and the channel-charge dummies
are half size. Over the same 16 samples at tt the error then ran from
1.96 ps to 21.5 ps.

The PFD's UP switch still turns on through an inverter, a pass gate and an
inverter, and DN through three inverters. With one flop type, the PMOS
switch needs an even number of inversions from its flop's latch node and the
NMOS switch an odd number, so one side must carry a pass gate where the
other has an inverter, and the chains were left as they are.

7.6 Retried runs over their CPU caps
------------------------------------

Two pfdcp mismatch samples stalled on the varactor model and were rerun at
0.73 of the step, which took them to 82 and 86 CPU-seconds. The retry is now
at 0.9 of the step. The loop at ff stalled at 6.5 ps in a pre-roll and
restarted every run at 5 ps, which took 1775 CPU-seconds. A stalled run now
restarts every run at 6 ps first, and a stalled kick run, which only reads
node means, is retried alone.

7.7 Settling run unlocked at ff by its stand-in
-----------------------------------------------

In the clean-clone CI run of 0d5a4ac the settling run at ff ended with vctrl
moving 5.23 mV over its last 20 cycles against 5 mV, so ``settle_lock`` was
missed. Near the end the feedback error jumped from 5.0 ps to -2.7 ps in one
cycle and vctrl dipped by 3 mV, which a loop with a 4.5 MHz crossover cannot
do by itself. The XSPICE stand-in oscillator reads vctrl at each time point,
and with a top step of 100 ps the pump's pulses reached it unevenly. At
50 ps the run at ff moved 4.70 mV, and at 25 ps it moved 3.50 mV (2.64 mV at
tt) at 244 CPU-seconds against 189 s, which was kept.

7.8 The PFD slip fault gave no figure at ff
-------------------------------------------

With the pump's charge read six cycles after each change, the PFD slip
(``tests/faults/pfd_pass_gate_rail.patch``) put the zero near -300 ps, far
outside the two offsets, and at ff the settled charge fell between them.
The bench then stopped with no figure, so signoff could not count the
fault as caught, though tt (285 ps) and ss (155 ps) failed the row. Fix: a
zero more than one offset step beyond the two offsets, or a charge that
does not rise between them, moves both offsets around an estimate of the
zero, taken from the first point with the DC pump current, and the run is
repeated. The fault at ff then gave 3553 ps and failed the row. The nominal
runs never move their offsets.

In the same run one mismatch sample stalled on the varactor model at the
step and at 0.9 of it, and gave no figure. A stalled run is now retried at
0.9 and then at 0.73 of the step.

7.9 Whole run over its CPU budget
---------------------------------

The clean-clone CI run of 0d5a4ac took about 214 CPU-minutes against 180,
and that of b4828aa 191.4. Reading the pump's charge after its loops have
followed doubled the pfdcp runs (19 of them, with the mismatch samples) and
the model's pump fit (six runs, with the bank fault's three), and the
loop's later step added about 0.12 us to each main run. The same benches
took 10 % to 30 % more CPU time in the first run, in which every core was
busy with the longest runs at once. Reading the pump six cycles after each
change instead of eight, the loop's drift twin at 0.12 us and the loop's
6 ps fallback step brought the total down, and the rest stands in
``signoff/pending``.

7.10 Settling run moved by its stand-in divider
-----------------------------------------------

The stand-in divider read the stand-in oscillator's ck through an
adc_bridge, and an XSPICE bridge sees an analog node only at the run's time
points. Each divided edge therefore came up to one 25 ps step late. In the
settling deck at tt, on the netlists with the current-comparison start-up,
the delay from ck to fb spread over 9.6 ps (580.3 ps to 589.9 ps), the
edges' worst error was 9.9 ps and vctrl moved 4.34 mV over the judged
cycles against 5 mV (design run of the deck of commit 53b52fb with the
former divider). The 20 um pull-up of section 6.3 hardly moved the bias at
tt, so its 5.14 mV is put down to the same spread.
Fix: the stand-ins are one pair in the settling deck, and the divider
counts the oscillator's digital event node itself, with half the ck edge
added to its delay so that fb keeps the measured delay from ck. The same
run then gave 0.38 mV and 3.6 ps, and ss and ff 0.60 mV and 0.37 mV (bench
settle, design runs at commit 53b52fb).

7.11 Drift twin started from kicks read with vctrl free
-------------------------------------------------------

The drift twin held vctrl at the preset but started from the main run's
kick offsets, which were read with vctrl free. At the kick vctrl jumps by
about 45 mV and lifts the varactor gates through the varactors, so in the
twin the gates landed 10 mV to 17 mV below vb and dragged it, and both
relaxed over 60 ns to 100 ns. The settled vb and vbl equal the bias deck's
operating point (1342.5 mV and 1007.2 mV at tt), and the tank's swing is
full within 2 ns for a kick of 0.05 V to 0.09 V, so neither the bias nor
the kick's size was the cause. A probe of the twin from 40 ns to 0.12 us
read -9.7 MHz/us at tt and -8.6 MHz/us at ss.

Fix: the twin reads its own kick with vctrl held, from the main run's
offsets, over three rounds of 10 ns averaged from 3 ns to 10 ns, because vb
dips about 20 mV at 0.5 ns and overshoots by 3 mV at 6 ns. Two rounds of
6 ns read 4.9 MHz/us at tt. The bench then read 2.49 MHz/us at tt,
0.14 MHz/us at ss and 3.07 MHz/us at ff, for about 50 CPU-seconds more
a corner (bench loop, design run of the netlists of b5018e3, 2026-12-24).
The rest is vb's own slow recovery, because the bias block's start mixes
the scaled typical solution with the bias deck's nodes, and the figure at
tt and ff stands in ``signoff/pending``.

7.12 Pass-gate fault no longer caught at ff
-------------------------------------------

To save CPU time the pfdcp bench's integer setting read each offset five
cycles after the feedback moved instead of six. Every row figure stayed
within a tenth of its margin, but in the clean-clone CI run of c6ec20d the
PFD pass-gate fault was no longer caught. With the fault at ff, the high
point's two charges gave a slope near zero, the offset recentred from them
fell 291 ns away, the feedback of that run never switched, and the bench
stopped with no figure, which signoff counts as no catch. Fix: the
integer setting reads six cycles after each move again, as it did when the
fault was caught.

7.13 Loop run restarted by a wall-clock limit
---------------------------------------------

In the clean-clone CI run of 2dc5a6f (2026-12-25) the loop bench at tt and
ff gave no figure, so lock_tt, power and the tt and ff values of
lock_every_corner and model_agreement were missing and the run failed.
Every ngspice run of the benches had a wall-clock limit of 1800 s. The
loop's main run at tt passed it, and at ff the main run at 6 ps (after a
pre-roll that stalled at 6.5 ps, as in earlier runs) passed it too. Each
time the bench took the time-out for a stall and started every run again at
a finer step, and the sign-off command stopped the bench at its 60 minutes.
The decks were the same as in the clean-clone CI run of 86f2614, where the
main runs finished in about 27 minutes at tt and 29 at ff, but the machine
was slower: most benches took more CPU-seconds than in that run, up to
about half as much again (cycles at tt 373.7 s against 244.9 s, pfdcp at tt
191.5 s against 145.5 s). A stall of the varactor model ends in ngspice's
own error, which fails the run and starts the retry without any clock. Fix:
spice.run sets no wall-clock limit by default, and the sign-off command's
time-out bounds a run that hangs. A time-out that a caller sets still fails
the run, and a test holds that.

8. Start-up, enables and standby
================================

8.1 Gated flops left out of reset in Verilator
----------------------------------------------

With clk_ctl gated to the sequencer in RESET, the logic bench's register
case read BAND as 0 after reset instead of 16, and a BAND_SET write in
automatic mode appeared to move the band. Verilator applies an asynchronous
reset only on an edge of the reset or of the clock. Its two-state flops
start at 0, so reset_n starts low with no falling edge, and the gated flops
saw no clock edge while the gate was closed. Icarus starts the same nets at
X and saw the falling edge. Fix: the clock gate also stays open while
reset_n is low. This changes nothing in silicon, where the reset is a level,
and the register case then passed in Verilator.

8.2 Logic standby current over its limit with the stock clock tree
------------------------------------------------------------------

The first routed block with the clock gate drew 86.9 uA at slow and
99.0 uA at fast in standby, against 50 uA. The gated domain was still, but
CTS had built every tree from clkbuf_16 cells, and the clk_ctl tree that
feeds the 17 free-running flops held nine of them, three of which were
delay buffers that matched its latency to the gated tree. Those alone drew
more than the flops. Fix: the clock trees are built from clkbuf_2 cells,
CTS inserts no delay buffers (hold repair covers the skew between the
register tree and the gated tree), and the reset synchroniser moved onto
the gated clock, which is open while reset is held. With clkbuf_2 alone the
block drew 45.5 uA at slow and 50.3 uA at fast. With all three changes it
drew 42.5 uA at slow and 46.8 uA at fast, with setup and hold met and no
routing violations (flow bench at 12:52 UTC on 2026-12-23, not a CI run).

The power script first held the latch output at 0 with set_case_analysis,
and report_power then stopped with a segmentation fault in OpenROAD's
activity search. The latch output is now given zero activity and zero duty
with set_power_activity, which stops the gated tree in the report as well.

8.3 Wake kick read from an open loop
------------------------------------

The wake bench has no oscillator or divider in its loop, so any net charge
a cycle ramps vctrl for the whole watch after en_cp. With the reference and
feedback aligned at the PFD, the first version read 5.32 mV at tt and 27 C
(schematic, design run), and the 1 ns mean of vctrl was still falling at
the end of the watch. The pump took about 2.6 fC a cycle (DN) at that offset
with the tank idle, against about 0.7 ps of static phase error in the pfdcp
bench with its tank driven. The fix places the feedback at the offset of
zero net charge, read from the pump's output current in a run of the lock
part alone.

Read after 5 of 12 lock cycles, that offset still ramped vctrl after the
wake at ss and ff (12.0 mV at ss and 125 C, 12.1 mV and 13.5 mV at ff), while
tt gave 5.1 mV and 2.3 mV. dum was ringing about output by up to 4 mV over
the first 70 ns from the operating point, so the charge was read before the
dummy buffer had settled. With 28 lock cycles and the charge read from the
sixteenth, ss at 125 C fell to 4.9 mV, but ss at -40 C read 43.0 mV and ff
10.5 mV and 13.4 mV. At ss and -40 C the first estimate overshot, because
the charge rose with the offset about 2.7 times faster than the pump
current, which the estimate assumed. A second lock run at the first
estimate gave the slope as a secant, but the charge read in the lock part
was not settled enough for a difference of a few femtocoulombs: ss read
15.2 mV and 29.3 mV, ff 6.4 mV, tt 3.6 mV and 2.9 mV, and at ff and 125 C
the charge fell as the offset rose, so the run stopped. The secant was
dropped and the single estimate kept (10.2 and 7.6 mV at tt, 33.9 and
8.7 mV at ss, 8.2 and 8.7 mV at ff, -40 C and 125 C, clean-clone CI run of
647ce9d).

The fix closes the loop in the bench. A behavioural phase integrator with
the corner's Kvco moves the feedback edge with vctrl, so the lock part's
static phase error settles as in the chip. Three details of that integrator
mattered. A PWL clock read at time minus the lag, with a fixed PWL beside it
for breakpoints, scattered the feedback edges by about 3 ps, because the
solver's steps straddled the moving corners, and pwl() in a B source runs
its end segment on past the last point, which gave a stray feedback edge at
the end of the run. A smooth clock without breakpoints was stepped over
outright, with edges up to 300 ps off. The smooth clock with a corner every
15 ps within 60 ps of each edge holds the edges within 0.1 ps of the lag.
With v0 fixed at mid-window from the start, the lock part's charge moved C1,
and at tt and -40 C the feedback was still drifting by 19 ps/us at the entry
(12.7 mV, design run). v0 now follows vint through the lock part and is held
from eight cycles before the entry.

With the loop closed every point meets the limit (at most 8.0 mV, ss and
-40 C, bench wake, commit 973af7d, design runs). At ss and -40 C the locked
loop hunts by about 3 ps from cycle to cycle and swings the 1 ns mean of
vctrl by up to 6.6 mV with no enable moving, so a single 1 ns mean at the
entry is no fair level to judge from (12.8 mV against it at that point). The kick is judged
against the mean over the last eight cycles before the entry, and the
bench prints both figures. Note that the hunting moved with the breakpoint
spacing (at tt and -40 C the 1 ns mean swung about 8 mV peak to peak with a corner every 10 ps
within 100 ps, and 2.9 mV with the spacing kept), so the pump's charge
near its zero-charge offset is resolved only to a few femtocoulombs. One
corner a feedback edge while en_cp is low, in place of nine, left the lock
part unchanged but moved the kick at ss and -40 C from 8.2 mV to 8.0 mV and
at tt and -40 C from 2.6 mV to 2.1 mV.

In every open-loop run of 28 lock cycles, vctrl at en_cp's rise sat within
0.3 mV of vint's level at the entry (1.8 mV at ss and -40 C), and in the
closed runs within 0.5 mV of its level before the entry. The varactor
charge that leaves in standby therefore comes back on en_bias, and the
pump's bias start, parked on dum, moves no charge that the runs resolve.

8.4 Buffer enable switch at the inverter output
-----------------------------------------------

vco_buffer's enable first opened each 15 kohm feedback resistor with a pass
gate at the inverter's output. The switch rectified the rail-to-rail swing
there, so ck_div's mean moved from 0.77 V to 1.12 V at 6 GHz, and the
divider's fmax at tt and -40 C fell from 6.52 GHz to 5.66 GHz. A wider pass
gate (5.97 GHz and 5.89 GHz) and a switch at the input end (5.39 GHz) did
not recover it. Fix: the resistor is split 9:7 with the switch in the
middle, where the swing is filtered, which gave a ck_div mean of 0.775 V and
6.37 GHz (divider bench, design runs).

8.5 Startup bench's first solution at ss and 125 C
--------------------------------------------------

With every enable low, the first solution at ss and 125 C reached the
varactors' inner nodes only through a singular matrix in source stepping,
which the bench rightly takes as a failure. Fix: each run starts from the
typical corner's first solution scaled to the supply, as the loop benches
do.

8.6 Standby current of the drawn prescaler
------------------------------------------

With every enable low the startup bench read 285 uA to 559 uA against
50 uA. Nearly all of it was presc45, whose E-TSPC latches fight while the
clock is stopped at either rail, 0 to 1114 uA by the state they stop in and
the corner. The layout stays as drawn, so presc45 now runs from vdd_presc,
which a PMOS header on en_div switches (``div_switch``). A header of
80 um at 0.15 um let the rail sag 32 mV to 37 mV and took the divider's
fmax at tt and 125 C to 6.13 GHz. One of 160 um at 0.15 um kept the fmax,
but its own off current was 15 uA at ff and 125 C, where standby read
43.9 uA. The kept header is 180 um at 0.18 um, which leaks 0.19 uA, and
standby reads 27.1 uA at ff and 125 C and under 5 uA elsewhere (startup
bench, design runs). The divider's fmax fell by at most 0.7 %.

8.7 Loop decks' first solution with the buffer's enable
-------------------------------------------------------

With the buffer's enable switches in, the first solution of the loop decks'
typical start (the cycles bench at tt) failed in gmin and source stepping
with a singular matrix at the varactors' inner nodes. The same deck
converged when ngspice ran without the compatibility mode that the benches
run in, and with the earlier buffer in that mode, and in that mode it
converged or failed with the order of its node guesses alone. Fix: the
start deck sets ``rshunt`` to 1e12 ohm, which gives every node a pivot and
draws at most a few picoamperes. The cycles bench at tt then counted 32 with
both corrections right (design run).

8.8 Standby current after a power-up
------------------------------------

The datasheet said that every block parks at a rail while its enable is
low, and gave the startup bench's standby currents with no condition. With
en_div low, q4 is held at vss, and the TSPC latch nodes of swallow and
pcount that no device drives then (swallow's mcb, and ring0, ring1 and
ring3, for example) keep whatever they had. After a power-up with every
enable low they start between the rails, and the static gates that they
drive conduct until leakage brings them to a rail, which at -40 C takes a
long time. A design run of the whole top level, powered up and held in
standby with ngspice's gmin lowered so that the devices' own leakage
decides, drew far more than the standby table at -40 C, at ff and at ss,
and at ss it had not settled by the run's end. An operating point with the
same gmin at ff and -40 C, the settled state, drew no more than the table.
The startup bench starts from the typical corner's solution scaled to the
supply, which leaves these nodes near a rail, and reads five reference
cycles, so it never reaches that state. ngspice's default gmin is larger
than the devices leak at -40 C and on its own holds these nodes near
mid-rail in an operating point there, so such an operating point does not
show the chip's standby either. Fix so far: the datasheet (section 12) and
the README's results state the condition under which the standby figures
hold. The counters are not yet parked in a legal state, which stays open as
finding R16 of the design review (section 5).

9. Fractional mode
===========

9.1 Modulator accumulators too slow for fb
------------------------------------------

With each 24-bit accumulator one carry chain of the platform's full-adder
cells, the floorplan's timing repair left setup on fb (6.2 ns) 2.0 ns short
at the slow corner, and the run was stopped. With the adders left to
Yosys's own map and ABC, the routed block still missed by 1.71 ns, the
adder's logic taking 6.4 ns after 1.06 ns of clock to output. Splitting
each sum into three 8-bit segments, each adding the carry that the segment
below made one cycle earlier, left a chain of eight maj3 cells of about
0.7 ns each and missed by 0.57 ns. Fix: 4-bit segments, with the platform's
full-adder map back. Every stage's segments lag alike, so each stage's
carry comes five cycles late, and the recombination and the mean are
unchanged (flow and logic benches, design runs).

9.2 Modulus port over its window
--------------------------------

The counters need the modulus within 2.65 ns of fb, which leaves 2.45 ns
after the clock uncertainty. The first layout chose the modulus with a
multiplexer after the modulator's register, between the modulator and
nsel, and it arrived 3.08 ns after fb at the slow corner. With the register
straight to the port, and nsel synchronised into fb and decoded ahead of
it, the port arrived at 2.64 ns, of which 1.22 ns was the fb tree of
clkbuf_2 cells and 1.20 ns the register's set-type flop. With clkbuf_8
allowed it arrived at 2.35 ns, but the clk_ctl tree that runs in standby
then took clkbuf_8 cells too and drew 46.6 uA. Fix: CTS may use clkbuf_4
besides clkbuf_2, and the port arrives at 2.33 ns with 34.4 uA in standby
(flow bench, design runs, the last of e8062bc).

9.3 Logic standby current with the new registers
------------------------------------------------

N_INT, FRAC, ``frac`` and the handshake add about 80 flops on the control
side and 120 on fb. The first routed block drew 49.9 uA at slow and 49.6 uA
at fast in standby, against 50 uA, from the larger die's clock tree on
clk_ctl and the new cells' leakage. Fix: every register moved behind the
clock gate, which a write opens for its own edge and the next, so only the
standby synchroniser and the flop that holds the gate open after a write
stay on clk_ctl. The block then drew 32.7 uA at its worst corner (flow
bench, design run, clock trees of clkbuf_2 cells).
=======
10. Fractional mode in the model
================================

The model runs the modulator's RTL inside the control logic, a divider that
takes its modulus once a divider cycle, and the fractional loop setting
scaled by its design ratios.

10.1 Near-integer sideband with the fitted pump at -40 C
--------------------------------------------------------

At N_INT = 32 and FRAC = 0x003C00 the model bench at tt gave a sideband of
-39.6 dBc at 114.5 kHz at -40 C and -51.6 dBc at 125 C (model, design run
of c6c7169). The offset is the fraction times the reference, inside the
fractional loop's 1.4 MHz crossover, so the loop does not filter it. The
fitted pump at tt and -40 C gives UP 13 % above DN near mid-window (2.6 %
at 125 C), and with UP and DN unequal the charge of a pair has one gain for
a leading edge and another for a lagging one, which folds the modulator's
noise into a tone at that offset. At ff and -40 C, with UP 30 % above DN at
the lock point, it was -31.7 dBc, and at ss, where the fitted mismatch at
the lock point is 0.8 % (125 C), -49.7 dBc. Fix: none in this release. The
fitted mismatch at -40 C is not checked by a second bench (the pfdcp bench
runs at the corner's own temperature), and the sideband stands in
``signoff/pending`` with it.


10.2 Bank slip stopped the model bench instead of failing cold_lock
--------------------------------------------------------------------

In the clean-clone CI run of c40b43a the bank slip fault (bit 3 given the
units of bit 4) made the model bench stop at tt and ss with "only 50.0 us of
lock after settling, not 50 us", so ``cold_lock`` gave no value and the
fault counted as not caught. A fractional run that locked late had its
settled span clipped to the run's end, and the span then fell short of
50 us by a rounding error. Fix: a fractional run that locks too late for a
settled span gives its lock time alone, which the row judges, and prints
that it gives no frequency or sideband. The faulted copy then read
cold_lock 39.99 us at tt against 10 us (bench model, tt, design run of
341a0dc with the fault's patch applied); the whole fault rerun has not run
again since.


11. Fractional loop setting
===========================

The fractional setting raises the filter's R by 3.16 and divides Icp by 10
(datasheet, section 4). Each failure below was seen in pfdcp runs at tt
(schematic) while the setting was designed.

11.1 Filter switch near threshold at mid-window
-----------------------------------------------

The first switch across the added segment was a standard-threshold pass
gate (NMOS 4/0.15 um, PMOS 10/0.15 um). With VDD on the NMOS gate and 0 V on
the PMOS gate, both devices ran near threshold at mid-window, and the gate
read 7.4 kohm at tt and -40 C and 22 kohm at ss and -40 C, against 13.4 kohm
of R. LVT devices (NMOS 10/0.15 um, PMOS 20/0.35 um) bring the worst to
775 ohm at ss and -40 C. A wider NMOS (16 um) took the worst only to
711 ohm and raised the switch's kick on vctrl, so it was not kept.

11.2 Static error of the parked pump
------------------------------------

With nine tenths of the source units parked and the steering switches,
their dummies and the dummy buffer shared, the fractional setting's static
phase error is 10 ps to 22 ps over the corners, against -12 ps to 4.5 ps in
the integer setting. At tt the net charge a cycle at zero offset is
-0.4 fC to -0.8 fC, about the size of the integer setting's (0.3 fC to
0.9 fC), so against a tenth of the current it moves the zero ten times as
far. The switches' channel charge and the charge of the large source nodes
do not fall with the current.

Three ways of scaling the switches with the units were tried. Switches of
the parked units left following the PFD, with their source node floating,
gave 66 ps at 0.25 V and -33 ps at VDD - 0.30 V, with 0.5 mV of ripple,
because that node drifted off the output between pulses. The same with the
node held at dum through an LVT pass gate gave 69 ps and -34 ps, because
the parked switches then pumped 1 fC to 2 fC a cycle between the output
and dum. Pass gates that held nine tenths of the switches and of the dummies
off in the fractional setting brought it to -0.8 ps at 0.25 V and 5.6 ps at
mid-window, but slowed the PFD's shaped edges on the switches' gates and
moved the integer setting's error at mid-window from 0.6 ps to -9.0 ps with
1/0.15 um and 2/0.15 um gates, to -15.5 ps with 4/0.15 um and 8/0.15 um
gates, and to -17.5 ps with matching gates on the remaining tenth as well.
The shared switches were kept, so the integer setting's error is as it
was, and the fractional setting's stands in ``signoff/pending`` against
the 10 ps design target.


12. Programmable counters
=========================

12.1 Lock-up of the five-bit ring at P = 9
------------------------------------------

The first programmable pcount fed its head from q4, q3, p8 and q2, and p7 and
q1, and stage four was a plain shift. A cycle model of the counters, run over
every start state and every modulus before any simulation, found that at
P = 9 the state 00100 repeats every three q4 cycles, so the divider would
count 12 for ever. Fix: stage four takes q3 and not q0, which leaves every
valid sequence as it was and leads every other state into the count within
one divider cycle.

12.2 Five-cycle lost across the frame boundary
----------------------------------------------

With fb taken as q2 falls, the divider bench's first modulus sweep at tt
counted 29 where 30 was programmed (P = 7, S = 2), and every later cycle
then met its modulus change at the wrong time, four errors at both
temperatures. The core divides by five in the q4 cycle after the one in
which mc is set, so the last swallowed cycle at P = 7 fell after the next
fb edge. Fix: fb is taken as q3 falls, one q4 cycle later, which leaves
every divide-by-five cycle inside its own divider cycle and moves the
modulus bits' first read from the fourth to the third q4 edge after the one
that launches fb.

12.3 Output delay of the modulus drivers
----------------------------------------

The sweep's sources were first advanced by 60 ps for the buf_2 drivers,
and the port then changed 1.52 ns and 1.83 ns after fb instead of 1.45 ns
and 1.75 ns at tt. The drivers take about 130 ps into the port's route and
the counters' gates, which the sources now allow for, and the bench prints
the delays that the port actually saw.

12.4 Count split by a quarter-cycle latency
-------------------------------------------

The sweep at ff and 125 C reported 36 where 35 was programmed and 30 where
31 was, while those feedback periods held 35.02 and 30.99 input cycles.
The counting function moved the input crossings, with the sign turned, by
the shift meant for the feedback edges. With fb a quarter of a cycle after
an input crossing, each edge then sat on a moved crossing, and a few
picoseconds decided the count. The fmax searches of earlier releases used
the same function. Fix: the edges are moved, as intended, and the tests
count periods at a quarter and three quarters of a cycle with edges that
wander by 0.03 cycles.

12.5 First feedback edge inside the start
-----------------------------------------

At ff and -40 C the fmax search failed every N = 31 probe from 6.40 GHz up
with a first count of 10, while a fresh session counted 31 at 6.4 GHz and
7.7 GHz. The preset held ring3, and so fb, high, and the counters' inner
nodes came from the previous probe's solution, so fb's first rising edges
fell in the start and after the bench's hold-off of a quarter frame.
Fix: the preset holds fb low, three q4 cycles before its first rising edge.

12.6 Sweep run-in halted at its first point
--------------------------------------------

To save the second operating point, the sweep first halted its run-in on
fb crossing half the supply and then resumed with the modulus sources set.
At tt and 125 C, where the deck's operating point falls back to its
transient method, the run halted at its first point and left no data.
Fix: the run-in passes its hold-off of a quarter frame first, waits for
fb to fall if it is high, and then halts on the next rising edge.

12.7 Ten-cycle bench's start with the programmable counters
-----------------------------------------------------------

With the programmable counters, the first solution of the ten-cycle
bench's typical start at tt failed in gmin stepping, source stepping and
the transient method, so the bench gave no count. The divider bench's own
deck also falls back to the transient method at tt and 125 C and at ff and
-40 C, as it did with the earlier counters once presc45 ran behind
div_switch. On the merged netlists of this release (the bias start-up released by a
current comparison, the fractional loop setting tied low, commit 594f944)
the same start solved at tt, and the bench counted 32 with a correction of
1 (bench cycles, tt, schematic, design run). The difference between the two
netlists that mended it was not isolated.
