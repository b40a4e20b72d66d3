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
