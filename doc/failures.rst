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
