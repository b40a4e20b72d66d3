.. ---------------------------------------------------------------------------
.. design_review.rst : findings on the plan and the runs that cover them
.. ---------------------------------------------------------------------------

=====================
INTACT design review
=====================

1. Scope
========

The plan was read by reviewers who had only the specification and the plan,
and each finding below was worked as a concrete failing case by hand
arithmetic. Findings DR1 to DR11 came from the first review. DR12 to DR16
came from a second reading of the plan after the first loop was built, and
were also found by reading, with no simulation.

The project's benches cover a finding once they run in ``signoff run``. A
run named below as signoff run is the CI run whose results the datasheet
gives in section 5, and a logic bench scenario runs in the same run's
``logic`` bench.

2. Findings
===========

The table gives each finding with its failing case, severity, fix and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - nsel written in TRACK leaves vctrl at the pump's floor with the output
       0.65 % high. A count of 32.2 against 32 in each window never raises
       lol.
     - high
     - Lock is judged on phase. Gray counters on fb_div2 and ref_div2 are
       never cleared, and their running difference is the phase error.
     - Logic bench scenarios ``off_frequency`` (lol within 10 us of a 0.5 %
       offset) and ``exact_lock`` (no lol in 200 us), and the model bench's
       drift runs, where the bank fault raises lol (signoff run).
   * - DR2
     - A band found for one N is kept in TRACK after nsel changes, and a wake
       after standby in SEARCH keeps a half-searched code.
     - high
     - cal_valid, cleared by reset, start_cal, cal_fail, writes of nsel or
       BAND_SET and standby before cal_done. Wake skips SEARCH only with
       cal_valid set.
     - Logic bench scenarios ``nsel_track`` and ``standby_search``, and the
       model bench's change of N from 32 to 31 and back at every corner
       (``drift_band_changes`` and ``drift_lock_losses``, signoff run).
   * - DR3
     - About 0.35 pF of varactor on vctrl was not counted in C2, so the
       margin fell to 54.9 degrees nominal and about 45 degrees at the
       corners.
     - high
     - C2 holds 0.24 pF of MIM and the varactor's share. The filter values
       are set from the measured Kvco and varactor load.
     - The varactors' load was measured at 0.60 pF to 0.95 pF, and the
       filter was set from it (datasheet, section 4). The loop bench at tt
       runs the real vco_varactor on vctrl and locks (signoff run,
       schematic). The model fits the varactor's load on vctrl with the tank
       running and the filter from its admittance at every corner.
   * - DR4
     - R and C move with the corner, so the zero moves and the margin fell
       to 50.4 degrees at ff.
     - high
     - Icp is VDD over a res_high_po matched to R, so Icp times R holds
       within 10 %. C1/C2 is 24.
     - bias uses the filter's resistor type and width (res_high_po,
       1.41 um). The pfdcp bench prints Icp, R and Icp times R at -40 C and
       125 C of every corner, and the model bench's ``pm_deg`` takes the
       fitted R, C1, C2 and Kvco at the window ends and the drift extremes
       (signoff run).
   * - DR5
     - A beta multiplier alone moves Icp and the tail current by about a
       factor of two over temperature, and the swing falls to 0.5 V.
     - high
     - The pump and the oscillator's tail take their current from the VDD/R
       reference. The beta multiplier serves the amplifiers and comparators.
     - The osc bench prints swing_v at -40 C and 125 C of every corner, and
       the pfdcp bench prints Icp at -40 C and 125 C of every corner (signoff
       run, schematic).
   * - DR6
     - The prescaler was targeted below the headroom row, the divide-by-5
       path never ran at N = 32 and ss at -40 C was not run.
     - high
     - The top band is held near 4.25 GHz at tt, and the divider must count
       at 1.05 times the fastest setting of the same corner and temperature.
     - The divider bench counts at N = 31 and 32, driven through
       vco_buffer, at -40 C and 125 C of every corner. The least headroom is
       17.2 %, at ss, -40 C (CI run of 2026-12-22, extracted presc45 with
       schematic counters).
   * - DR7
     - A window that scales with VDD left 0.24 V of headroom above VH after
       a supply step to 1.71 V.
     - medium
     - VL = 0.36 VDD and VH = 0.56 VDD.
     - window_cmp's ladder, at 0.3601 and 0.5601 VDD within 0.3 mV at every
       corner in exploratory decks, and 0.3600 and 0.5600 VDD at tt after the
       resistors took the kit's width. The osc bench prints the reach beyond each
       window edge, at least 36.9 MHz above VH (ss, 125 C, signoff run,
       schematic). The model bench's supply-step runs from 1.89 V to 1.71 V keep
       the band with no loss of lock at every corner
       (``drift_band_changes``, ``drift_lock_losses``, signoff run).
   * - DR8
     - Kvco times 0.35 V credits 52 MHz of reach above the window where a
       MOS varactor gives about 23 MHz.
     - medium
     - The reach is stated in measured frequencies and must be 1.5 times
       the drift. The varactors are split into groups biased apart.
     - The osc bench prints reach_above_mhz, reach_below_mhz, drift_mhz and
       reach_ratio at every corner and both temperatures. The least ratio is
       2.03, at ss, 125 C (signoff run, schematic).
   * - DR9
     - A reset pulse from flip-flops and a delay is about 0.35 ns at tt and
       0.7 ns at ss, against 150 to 250 ps.
     - medium
     - The pulse is budgeted at 0.45 ns at tt and 0.7 ns at ss, with 1 %
       pump mismatch.
     - The pfdcp bench prints the reset pulse at -40 C and 125 C of every
       corner, and ``spe_ps`` over 16 mismatch samples (signoff run).
   * - DR10
     - The per-run CPU caps added up to 435 minutes against 240.
     - medium
     - 200 CPU minutes for the whole run, with caps for each run.
     - Every bench prints its own CPU time (cpu_s). In the CI run of
       2026-12-22 on commit a739e0b the whole run took 132.4 CPU-minutes
       with the faults against 180. Three runs went over their caps (two
       pfdcp samples of 72 s and 74 s against 60 s, and the loop at ff,
       1146 s against 1080 s); they stand in ``signoff/pending``.
   * - DR11
     - fb_div2 was both Gray-counted and synchronised, and a 3.5 to 4.4 GHz
       bank had a 0.77 % step.
     - low
     - Only Gray counts cross domains. The bank spans a narrower range.
     - The osc bench prints step_max_pct. In pll_ctrl only the Gray counts
       cross into clk_ctl, through two-flop synchronisers, and the counters
       have an asynchronous reset (Icarus reset test, ``x_outputs``).
   * - DR12
     - The prescaler is signed off only as a schematic. Extraction can take
       15 % of its speed, and a divider that counts 5 % above the oscillator
       would then miscount in the upper bands.
     - high
     - A kind-analog configuration for presc45 runs the divider bench on
       the extracted cell and reports area and slow-corner speed.
     - Bench ``prescaler`` of ``signoff run signoff/presc45.toml`` (CI run
       of 2026-12-22) on the extracted cell at tt, ss and ff, -40 C and
       125 C: least headroom 16.5 % (ss, -40 C), area 216.7 um2. The
       divider, loop, cycles, settle and model benches of
       ``signoff/intact.toml`` simulate the same extraction.
   * - DR13
     - A write of nsel during SEARCH, just before the comparators are
       sampled, ends the search inside the window for the old N and marks a
       wrong band valid.
     - high
     - A write of nsel or BAND_SET during SEARCH restarts the search from
       band 16 with a full wait. cal_valid and cal_done clear at every entry
       to SEARCH.
     - Logic bench scenario ``nsel_search``: the write restarts the search
       at band 16 and the next strobe comes a full wait later.
   * - DR14
     - After a slip of six reference cycles the counter difference stays at
       3, so lock never returns on a good clock.
     - high
     - While lock is low, each lock attempt stores the present difference as
       its zero and measures the limits from it.
     - Logic bench scenario ``slip``: six reference edges dropped, lol
       raised and lock back about 2.1 us later.
   * - DR15
     - Drift takes vctrl outside the window, where Kvco is lower. At ff the
       margin can fall to about 51 degrees, and the pump's mismatch near its
       limits never reaches the spur or phase-error rows.
     - medium
     - pm_deg is also taken at the lowest and highest vctrl that the drift
       rules allow, and spur_dbc and spe_ps at 0.25 V and VDD - 0.30 V.
     - The model bench's ``pm_deg`` at the most extreme vctrl of its drift and
       supply-step runs, the osc bench's local Kvco at 0.25 V and
       VDD - 0.30 V, and the pfdcp bench's ``spe_ps`` and ``spur_dbc`` at
       0.25 V, mid-window and VDD - 0.30 V (signoff run).
   * - DR16
     - The model's oscillator has no supply input, so a supply step from
       1.89 V to 1.71 V cannot cost reach in the drift run.
     - medium
     - The oscillator table holds both supplies, and the drift and
       supply-step runs start with vint at each window edge.
     - The osc bench measures every band at 1.71 V and 1.89 V and prints the
       pushing. The model's table holds both supply ends, and its drift and
       supply-step runs start with vint at each window edge (signoff run).

3. Review of the first transistor loop
======================================

The netlists and the lock transient of the first transistor loop were read
as a design review would, and six repairs followed. The table gives each with
the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Finding
     - Case
     - Fix and covering run
   * - R1
     - The whole deck's operating point failed at ss and ff.
     - The deck is solved with the typical models and held by ``.ic``
       (failures, section 4.1). The loop and cycles benches run at tt, ss
       and ff (signoff run).
   * - R2
     - The locked loop sat 20.8 ps off at N = 32 and 4.7 ps at N = 31.
     - The pump's output is isolated from the tank harmonic, the steering
       pairs make before they break and dummies take back the switch charge
       (failures, sections 4.6 to 4.8). The pfdcp bench judges the offset at
       three control voltages. The loop's figures at N = 31 and 32 are in
       ``signoff/pending``.
   * - R3
     - The pump's enable moved the loop by -300 ps before the phase step.
     - The cause is the pump's gate line (failures, section 4.2). The loop
       bench enables the pump from its first solution and prints the cycles
       held before the step.
   * - R4
     - vctrl carries about 0.1 V of the tank's second harmonic.
     - Measured at 0.19 V to 0.24 V peak to peak. It moves the frequency by
       under 0.3 % and each pump current by 0.6 %, so no filter was added.
   * - R5
     - The core's tail sits in triode, so the output follows the supply.
     - The osc bench prints the pushing at every corner and temperature.
   * - R6
     - ``make lock`` failed after the loop had locked.
     - The target judges the bench's own figures and draws its plot.

4. Review of the loop at every corner
=====================================

The netlists, the pending list, the failure notes and a clean-clone CI run
of the first whole loop were read as a design review would, and the loop
was run outside CI at N = 31 at ss and ff and for 2 us at ss. Seven
findings followed. The table gives each with the run that covers it. The
plan for the power-up, standby and fractional steps was then read against
the built design, and its findings W6 to W10 close the table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Finding
     - Case
     - Fix and covering run
   * - R7
     - The loop at ss did not settle within its run, because the low
       varactor group's bias, a 34 kohm tap of vb, drifted the oscillator
       after the start.
     - vbl comes from its own Vgs multiplier in the bias block (failures,
       section 7.1), and the phase step comes at 0.32 us, after the start's
       transient (section 7.2). The loop bench prints ``prestep_cycles``
       at tt, ss and ff, and ``lock_every_corner`` is judged at all three
       (signoff run). ``make loop-drift`` prints ``drift_mhz_us`` at each
       corner (design runs on the netlists of b5018e3, 2026-12-24), and the
       drift at fixed vctrl stands in ``signoff/pending``. The loop at
       N = 31 held 39 or more cycles before the step at every corner
       (``make loop-n31``, datasheet section 7).
   * - R8
     - Four of 16 mismatch samples put the static phase error over 25 ps,
       through the dummy buffer's offset and the PFD's unequal output
       chains.
     - Two-stage dummy buffer with larger input pairs, shared drains on the
       sources and half-size channel-charge dummies (failures, section 7.5).
       The PFD's chains were not changed, for the reason given there. The
       pfdcp bench's 16 samples at tt judge
       ``static_phase_error_mismatch``, and its nominal runs ``spe_ps`` and
       the spur at every corner (signoff run).
   * - R12
     - The model's fitted pump and the pfdcp bench's charge slope differed
       by 10 % to 20 % on the same netlists.
     - Both read each offset after the pump's own loops have followed
       (failures, section 7.4), and the model's C2 and phase margin count
       the pump's output isolation. The pfdcp bench prints
       ``icp_slope_mid_ua``, the Icp that the datasheet gives, and the
       model bench's ``pm_deg`` includes the isolation (signoff run).
   * - R9
     - The enables sidestep what the chip does, and vco_buffer and the
       reference path draw current in standby.
     - The pump's bias runs on en_bias and the PFD holds it on dum until
       en_cp. vco_buffer parks on en_vco, en_div gates the refbufs and
       switches presc45's supply (failures, sections 8.4 and 8.6). The
       startup bench judges ``standby_current`` at every corner and
       temperature, and the loop bench enables the pump as the chip does
       (signoff run).
   * - R10
     - The beta multiplier's start-up stays on at ff and -40 C.
     - The start-up is released by comparing a copy of the multiplier's
       current with a fixed pull-up (failures, section 6.3). The startup
       bench judges ``bias_start`` and ``startup_release`` at every corner
       and temperature (signoff run). At tt, ss and ff and at the four
       corner crossings, each at -40 C and 125 C, the injector's share was
       under 1.9e-13 % and the start under 0.80 us (bench startup, design
       runs on the netlists of commit 53b52fb). The settling move was the
       stand-in divider's (failures, section 7.10), and the settling run
       moved 0.38 mV, 0.60 mV and 0.37 mV at tt, ss and ff (bench settle,
       design runs at commit 53b52fb). The other crossing benches ran on the
       netlists of fe3691a (``make crossings``, datasheet section 13).
   * - R11
     - The oscillator follows its supply at -158 to -217 MHz/V, and every
       bench has an ideal supply.
     - The osc bench prints ``supply_spur_dbc`` with 10 mV of 125 MHz on
       the supply (signoff run), and the datasheet gives the spur per
       millivolt and the jitter of white supply noise (sections 6 and 10).
   * - R13
     - The bias block's icmp output has no client.
     - The output and its copy device are removed from the bias block,
       the top level and every deck. The osc, pfdcp, startup and settle
       benches ran at tt on the netlists without it (design runs on the
       netlists of commit 53b52fb).
   * - W7
     - pll_ctrl kept clocking its flops in standby.
     - clk_ctl is gated to all but the registers and the standby
       synchroniser (failures, sections 8.1 and 8.2). The flow bench judges
       ``standby_logic_current``, and the logic bench's standby cases run
       in Verilator and Icarus (signoff run).
   * - W8
     - A wake bench from standby with vctrl at its lock voltage fails on
       the varactor bias.
     - The wake bench starts in lock and goes through the sequencer's
       standby entry and wake, and judges ``wake_kick`` at every corner and
       temperature with its loop closed through a behavioural oscillator
       and divider. Every point meets the limit in design runs (at most
       8.0 mV, ss and -40 C), judged against vctrl's level over the last
       eight cycles before the entry (failures, section 8.3).
   * - W6
     - A fractional loop that meets 2.0 ps of jitter loses its phase
       margin and its cold lock.
     - In the fractional setting the filter's R rises by 3.162 and Icp
       falls by 10, so zero, pole and crossover move together, and the
       search and first lock run in the integer setting. The model bench
       judges ``pm_frac_deg`` and ``frac_lock_us`` and the pfdcp bench the
       fractional setting's static error at tt, ss and ff (signoff run).
   * - W9
     - The benches' caps added up to more than the run's budget.
     - Standby and start-up are one transient a corner and temperature
       (bench startup), the modulus sweep runs inside the divider bench's
       own run, and the loop's drift figure comes from a pump-off twin of
       its main run (signoff run). The whole run stayed over its budget,
       which the next table's R18 takes up.
   * - W10
     - The modulator's output missed the counters' load window, and the
       flow under-constrained fb.
     - The modulus is loaded with one divider cycle of latency, the flow
       times fb at 6.2 ns and fb_div2 at 12.4 ns with an output delay on
       the modulus port, and the divider bench changes the modulus at fb
       plus the flow's slow and fast output times (benches divider and
       flow, signoff run). The window left by the flow's slow time stands
       in ``signoff/pending``.

5. Findings planned for the next steps
======================================

The netlists, the control logic and the wake and startup benches were read
again against the chip's states, and the plan beyond the specification was
read against the built design. The table lists the findings that the next
steps take up, none of which has a covering run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Finding
     - Case
   * - R14
     - A fractional wake switches the loop setting on the edge that
       releases the pump.
   * - R15
     - The wake bench holds the oscillator's phase through standby, which
       the chip cannot do, so the first comparison after a wake is not
       bounded.
   * - R16
     - The parked counters' nodes float in standby, and the startup bench
       never sees where leakage takes them.
   * - R17
     - The model's step comparison at N = 31 reads 25 % to 43 % (datasheet
       section 7).
   * - R18
     - The sign-off costs more CPU time than a two-core machine can run
       within CI's stop.
   * - R19
     - The committed loop plot and the README's text lag the release's
       run.
   * - W11
     - The tank barely starts at ss, 1.71 V and -40 C, so a wiring
       resistance of 1 ohm in series with the coil would stop it.
   * - W12
     - Counters held while en_div is low are released 0.256 us before
       en_cp.
   * - W13
     - The first feedback edge after a release falls on the q4 grid, and
       a relock time alone does not tell a bounded wake from a broken one.
   * - W14
     - The CPU budget of the next steps did not close.
   * - W15
     - A cut rule based on run-to-run spread allows no cut, because the
       benches repeat every figure exactly.
