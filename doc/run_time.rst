Run time of the whole-column bench
==================================

The whole-column bench (``make column``) simulates one column on transistors from enable
through calibration and ready, the comparator monitor, and a dark and a lit row read of
both junctions, with the logic in Icarus through d_cosim. CI runs it twelve times (four
corners, each nominal and with two mismatch seeds), so its CPU time sets most of CI's.

Where the time goes
-------------------

Almost all of the time is spent in the device models, and ngspice evaluates every MOSFET at
every time step. The steps crowd around the clock edges: in the final run at tt, two thirds
of the 43,697 time points are shorter than 0.1 ns, and 99% of those lie within 6 ns after a
rising or falling clock edge. The time therefore goes with the number of MOSFETs, the points
per clock edge and the number of clocks in the record. Stopping the reset synchroniser's clock after
release, or feeding the clock from a sine through kit buffers, did not reduce the points in
a 4 us slice, so we left the clock path as it was.

What was changed
----------------

Devices. Each logic output now passes to the column through one hv NMOS gated by en_hv and
is held by one hv device while en is low, in place of an always-on and2 or nand2b cell. cmp
comes straight from the comparator's SR latch, which is always on. Resistors of 3 kohm
after the output bridges stand in for a flop's output stage, in place of 20 kit buffers.
The reset synchroniser uses dfrbpq flops. The bench went from 602 MOSFETs to 424.

Solver. The deck sets ``.options klu method=gear abstol=1e-10`` and ``set xtrtol=7``.
ngspice forces a truncation tolerance of 1 whenever an XSPICE device is present, and 7
takes out about 40% of the time points. With trapezoidal integration at that tolerance the
nominal run at slow_cold stopped at 19.82 us, at a latch strobe, with timestep too small,
so the deck uses gear. abstol 1e-10 follows a probe of the power bench, which stopped at the
first gated clock edge at a tolerance of 7 without it. KLU stays out of the shared [spice]
options, since it breaks .noise.

Record. The bench starts enable at 0.1 us. test rises during calibration, so the monitor
holds the calibrated output from ready on without a further CDS cycle, and its vcmp ramp
spans +-2 mV at the former 1 mV/us (the monitor has since become a binary search of eight
decisions, one every 500 ns). The dark and lit reads follow, with a 0.4 us exposure
of the same charge as before. The record is 37.75 us, against 43 us before, although it
now holds two reads.

Runs
----

All runs are of the schematic at tt with no mismatch (``signoff sim
signoff/alncolumntrim.toml column --corner tt --samples 0``, one thread), on 2026-12-23.
CPU time is the user time of that command, post script included. The first row is the
landed bench at commit 666c67e, whose process ran 21.3 minutes at full load on one core, and
the last is the mean of the three tt runs (nominal and two seeds) listed further down.

.. list-table::
   :header-rows: 1

   * - Step
     - Record
     - Time points
     - CPU time
   * - Landed bench (commit 666c67e)
     - 43 us
     - 86,563
     - 21.3 min
   * - 424 devices, KLU, trapezoidal, tolerance 1
     - 41.1 us
     - 65,436
     - 10.6 min
   * - and truncation tolerance 7
     - 41.1 us
     - 37,875
     - 7.1 min
   * - and the latch held through the clamp, +-2 mV ramp
     - 40.1 us
     - 36,793
     - 6.3 min
   * - gear in place of trapezoidal
     - 40.1 us
     - 46,221
     - 7.9 min
   * - monitor straight after calibration (final)
     - 37.75 us
     - 43,697
     - 7.1 min

Figures before and after
------------------------

Both columns are from the nominal run at tt on the schematic. Before is the landed bench at
commit 666c67e, after is the final bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ready_us
     - 22.32
     - 22.32
   * - final_code
     - 38
     - 37
   * - comparator_offset_mv
     - -1.53
     - -0.86
   * - cal_error_lsb
     - 0.04
     - 0.38
   * - read_gain_n
     - 0.843
     - 0.843
   * - read_gain_p
     - 0.846 (against vref)
     - 0.968 (against the dark read)
   * - dark_offset_p_mv
     - not printed (40.1 in the linearity bench)
     - 1.58
   * - latch_input_max_v
     - 1.20 over the read (2.30 from enable, off the waveform)
     - 1.08 from enable
   * - read_uw
     - 107.5
     - 107.5

The comparator's threshold moved because its latch-side plates now rest at vcm and are
clamped in a new order, which also moves the calibrated code by one. read_gain_p rose because
it no longer takes vref as the p+ dark level, so the p+ offset no longer sits inside it.

The decisions near a threshold follow tolerance-sized differences, so the final code and the
comparator threshold of a seed can move by one step between solver settings while
cal_error_lsb stays small.

Final bench at every corner
---------------------------

Each corner was run as ``signoff sim signoff/alncolumntrim.toml column --corner CORNER
--samples 2 -j 1``, which runs the nominal circuit and seeds 1 and 2, on the schematic, on
2026-12-23. CPU time is the command's user time divided by its three runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - read_gain_min (V/V)
     - ready_us
     - final_code
     - cal_error_lsb
     - latch_input_max_v
     - dark_offset_p_mv
   * - tt
     - nominal
     - 0.843
     - 22.32
     - 37
     - 0.38
     - 1.080
     - 1.58
   * - tt
     - seed 1
     - 0.843
     - 22.32
     - 36
     - 0.95
     - 1.080
     - 2.65
   * - tt
     - seed 2
     - 0.843
     - 22.32
     - 36
     - 0.85
     - 1.082
     - 0.63
   * - slow_cold
     - nominal
     - 0.836
     - 22.32
     - 34
     - 0.88
     - 1.053
     - 2.42
   * - slow_cold
     - seed 1
     - 0.836
     - 22.32
     - 34
     - 0.42
     - 1.052
     - 2.47
   * - slow_cold
     - seed 2
     - 0.836
     - 22.32
     - 35
     - 0.37
     - 1.058
     - 1.22
   * - slow_hot
     - nominal
     - 0.823
     - 22.32
     - 35
     - 1.12
     - 1.077
     - 2.03
   * - slow_hot
     - seed 1
     - 0.823
     - 22.32
     - 35
     - 0.08
     - 1.076
     - 2.12
   * - slow_hot
     - seed 2
     - 0.824
     - 22.32
     - 37
     - 0.49
     - 1.080
     - 1.39
   * - fast_hot
     - nominal
     - 0.846
     - 22.32
     - 37
     - 0.46
     - 1.115
     - 2.37
   * - fast_hot
     - seed 1
     - 0.846
     - 22.32
     - 37
     - 0.03
     - 1.115
     - 2.41
   * - fast_hot
     - seed 2
     - 0.846
     - 22.32
     - 36
     - 0.45
     - 1.117
     - 1.29

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time a run
   * - tt
     - 7.1 min
   * - slow_cold
     - 7.0 min
   * - slow_hot
     - 7.2 min
   * - fast_hot
     - 7.6 min

``make column`` itself, timed once more on the shared machine afterwards, used 7.6 CPU
minutes (454 s), so the margin to 8 minutes is small and depends on the host. Twelve
whole-column runs now take about 88 CPU minutes in CI, against about 250 before.

The extracted core
------------------

Once the core was drawn, the benches simulate its extraction. Magic extracts every finger as
a device of its own, 661 MOSFETs against about 250 instances in the schematic, and with that
netlist the whole-column run at tt took 15.0 CPU minutes. flow/merge_fingers.tcl merges
fingers that share their four nets, length and finger width into one multi-finger device and
drops devices whose terminals all sit on one net, which leaves 199 devices and every one of
the 1,602 parasitic capacitors. With the merged netlist the same run took 7.4 CPU minutes
(commit 32b9468, tt, nominal). A merged device draws one mismatch sample for all its fingers,
with the spread of their summed area, as a multi-finger device of the schematic does.

Breakpoints over the clock edges
--------------------------------

A run at slow_hot, seed 1, stopped at 25.3 us with timestep too small, from a NaN that
PSP103 returns when a long step across a clock edge lets Newton run away (doc/design_failures.rst).
The column bench then got breakpoint sources every 0.25 ns from 20 ns to 22 ns after each
clock edge and at 1 ns steps to 26 ns. ngspice takes a tenth of the gap as its first step
after each breakpoint, so those breakpoints cost time points. We compared three sets of
breakpoints on the extracted core at tt with no mismatch, run side by side on one machine
with eight jobs in all, on 2026-12-23 (``signoff sim signoff/alncolumntrim.toml column
--corner tt --samples 0 -j 1``, CPU time the command's user time).

.. list-table::
   :header-rows: 1

   * - Breakpoints after each clock edge
     - CPU time
   * - every 0.25 ns to 22 ns, then 23, 25 and 26 ns (commit 473115d)
     - 9.3 min
   * - every 0.25 ns to 22 ns
     - 8.9 min
   * - every 0.5 ns to 22 ns (now in the column fixture)
     - 7.9 min

With breakpoints every 0.5 ns the whole column ran at every corner, nominal and seeds 1 and 2
(twelve runs, slow_hot seed 1 among them), and every row of the column bench was met, with
calibration decisions and figures as in the CI run of commit 473115d to within a code. The
worst cal_error_lsb was 1.168 (fast_hot, seed 1). The breakpoint source now sits once in
bench/column_fixture.spice, so the powerdown bench has it too: powerdown at fast_hot read
85.3 nA as before and took 4.4 CPU minutes against 3.3.

Truncation tolerance
--------------------

With every step across a clock edge bounded by the breakpoints, the truncation tolerance
could be loosened further. Runs of the same kind as above, on the same machine within the hour that followed:

.. list-table::
   :header-rows: 1

   * - xtrtol
     - Time points
     - CPU time
     - read_gain_n
     - read_gain_p
     - comparator_offset_mv
     - final_code
   * - 7
     - 50,408
     - 10.7 min
     - 0.8305
     - 0.9557
     - -0.721
     - 28
   * - 15
     - 42,049
     - 8.1 min
     - 0.8309
     - 0.9551
     - -0.725
     - 28
   * - 30 (now in the column bench)
     - 35,406
     - 6.5 min
     - 0.8302
     - 0.9555
     - -0.704
     - 28

The CPU times of this table and the one above differ for the same deck (7.9 and 10.7 minutes
at a tolerance of 7), because the machine's speed changed between the two sets of runs. The
time points do not depend on the machine. With xtrtol 30 the column ran at every corner,
nominal and seeds 1 and 2, and every row of the column bench was met. The three runs of a
corner took 5.5 to 6.1 CPU minutes each (``--samples 2 -j 3``, eight jobs on the machine).
The worst cal_error_lsb was 1.136 (tt, seed 2), where the tolerance of 7 gave 0.486: one
decision near its threshold went the other way, which the row allows for. The pixel steps
moved by up to 2 % (pp_step_v at tt, 0.554 V against 0.565 V), the read gains, which divide
the output step by the node step, by under 0.1 %.

``make column`` at commit 46062fc, timed alone on the otherwise idle machine afterwards, took
5.5 CPU minutes (329 s of user and system time). The CI run of that commit took 76.7 CPU
minutes in all, against 147 in the CI run of commit 473115d.

The power bench
---------------

The power bench simulates the column with the synthesised logic on transistors (2,086 MOSFETs
in the logic, 36 sg13g2_dfrbpq_1 flops among its cells) from enable through a row read. Its
clock edges need the column fixture's breakpoints to keep ngspice from stopping
(doc/design_failures.rst), and then it takes about 180 time points a clock period (52,056 in
the first run below) against about 94 in the column bench. Every run below is of that bench at tt on the extracted core,
one core each, on 2026-12-23 (``signoff sim long/power.toml power --corner tt --samples 0
-j 1``), from a copy of the tree with one change each.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - CPU time
   * - none: breakpoints every 0.25 ns over each edge, gear, reltol 1e-4 (as at commit a876ebe)
     - active_uw = 130.4 uW
     - 70.6 min
   * - the fixture's breakpoints alone, every 0.5 ns (the bench as it is now)
     - active_uw = 130.4 uW
     - 68.8 min
   * - reltol 1e-3
     - stopped at 23.30 us (timestep too small at a photodiode junction)
     - 30.1 min to there
   * - method=trap and reltol 1e-3, with and without the breakpoints halfway
     - stopped at 7.6 ns, in the supply ramp
     - under 1 min
   * - trtol 20
     - stopped at 23.30 us (timestep too small, node vdd)
     - 46.8 min to there
   * - trtol 20 and reltol 1e-3
     - stopped at 12 ns (photodiode junction)
     - under 1 min

No tolerance that kept the run going brought it near 30 CPU minutes: trtol 20 saved about
a fifth of the time up to the point where it stopped. The time goes with the logic's
MOSFETs, each evaluated at every time point, and the logic's calibration cannot be skipped,
since the column calibrates at every enable. The bench therefore stays outside CI as ``make
power``, with the fixture's breakpoints alone, and active_power stays in signoff/pending with
the figure above.

Offset model decks
------------------

The offset_model bench runs two ngspice decks a mismatch seed, 30 seeds at each of the four
corners: bench/offset_seed.spice (the extracted core and its DAC, 14 us: both transfers with
their code-32 windows, eleven weight windows and the first again) and
bench/offset_comparator.spice (the comparator's eight-decision search, 21 us). The plan
allowed 10 CPU seconds a deck. Both decks were measured with ngspice's rusage at tt, seed 1,
on 2026-12-24:

- The core deck took 20,311 Newton iterations over 4,137 accepted and 1,563 rejected time
  points, with 1,863 equations; loading the devices takes 81 % of its time, factorising 12 %.
  The comparator deck took 13,388 iterations and 4.9 s.
- A clock with a switching edge costs 65 to 118 time points, most of them 2 to 7 ns after the
  edge at steps near 50 ps; a clock without one costs 1 or 2. The core deck has about 50
  clocks with edges (14 in the transfers, 3 for each weight window), the comparator deck 40.
  So the length of the record hardly matters, and nothing but fewer edges or fewer points an
  edge shortens a deck.

Each change below ran on its own copy of the decks (``signoff sim signoff/alncolumntrim.toml
offset_model --corner C --samples 6``); a sweep is six seeds at each of the four corners.

.. list-table::
   :header-rows: 1

   * - Change
     - Iterations (tt, seed 1)
     - CPU time a seed
     - Figures moved
   * - none (gear, reltol 1e-4, trtol 7)
     - 20,311
     - 29.4 s at tt, 29.9 s at slow_hot
     -
   * - reltol 1e-5, as a reference
     - 37,957
     - 53.7 s (core deck)
     - the project's settings differ from it by 0.014 to 0.024 mV on dac_zero_mv, up to
       0.006 LSB on the reference window and 0.04 to 0.07 mV on own_offset_p_mv
   * - trtol 15
     - 16,923
     - 24.6 s (core deck)
     - reference window 0.017 LSB at slow_hot, seed 1
   * - trtol 30, sweep (kept)
     - 13,617
     - 21.1 to 23.6 s
     - row figures within a tenth of their limits: residual sigma by at most 0.037 mV,
       dac_zero_lsb sigma 0.012 LSB, reference_move 0.007 LSB; a seed's DAC zero by up to
       0.055 LSB; no code changed
   * - trapezoidal integration, sweep
     - 16,025 (core), 10,027 (comparator)
     - about 23 s
     - reference_move at slow_cold from 0.036 to 0.054 LSB
   * - itl4 40
     - 20,311
     -
     - none: the rejected points come from the truncation error, not from Newton
   * - abstol 1e-10
     - 19,526
     -
     - negligible
   * - breakpoints every 0.5 ns over each clock's first 2 ns
     - 23,924
     -
     - not kept: 56 % more accepted points

Setting each weight window's code at the previous window's closing edge, which takes out 11
of the core deck's edges, cut a seed from 21.9-23.7 s to 19.5-20.5 s at tt, but moved the
reference window by 3.2 to 3.9 LSB and bit 0 of the sink half to zero, since the code then
changes while the window switches turn off (six seeds at tt, against the same six with the
code set a clock ahead). It was not kept. The decks keep trtol 30. Shorter gaps between the
windows would save about 1.5 % and closer comparator decisions at most 4 %, with the clamp
taking 17 of every 26 clocks, so neither was tried. The decks already save only the vectors
measured, and the comparator deck has no core.
A seed therefore costs about 22 CPU seconds against the plan's 10 a deck, and the bench about
45 CPU minutes in CI.

The DAC bench
-------------

bench/dac.spice steps the extracted core through all 64 codes. Its runs were timed as
``signoff sim signoff/alncolumntrim.toml dac --corner C --samples 2 -j 2`` on 2026-12-24,
CPU time the command's user time over its two runs. In blocks of 32 clocks, gear and reltol
1e-4 it took 6.2 CPU minutes a run at slow_hot and 5.4 at tt (283,000 Newton iterations at
slow_hot, sample 1). Slots of 24 clocks, each window read 9 clocks after it opens, saved about
10 %, since about 85 % of the time points lie within 15 ns after an edge; trapezoidal
integration brought the run to about 150,000 iterations and reltol 2e-4 to about 128,000.
Against gear at reltol 1e-5 and trtol 2 (sample 1 at slow_hot and at tt) the final settings
moved a code's history term by at most 0.0095 LSB, a DNL term by 0.006 LSB and the zero step
by 0.014 LSB. reltol 3e-4 moved code 32's window B by 0.045 mV and 1e-3 every step by about
0.07 mV, so neither was kept. A larger maximum step (500 ns or 1 us) raised the iterations by
half; trtol 15, no breakpoint sources or itl4 30 each saved 3 % or less. A run now takes 2.4
to 2.7 CPU minutes at the four corners, and the eight runs of CI about 20.

The CI run
----------

The ``.ci/run`` of commit 9baed8f on a clean clone with an empty HOME took 23.5 minutes on 8
cores and 161.5 CPU minutes (user 9,630 s and system 58 s), against 209.1 for commit ba830d9:
the DAC bench's eight runs fell from about 48 to about 20 CPU minutes and the 120 offset seeds
from about 66 to about 50. It is still over the 150 CPU minutes planned: the twelve
whole-column runs take about half of it, and no offset deck came near 10 CPU s. The run of
commit 1393520, which changes only docs, printed the same figures and took 26.4 minutes and
182.1 CPU minutes (user 10,858 s, system 67 s) an hour later on the same machine, with nothing
else running on it, and the run of commit 427c79e, docs only too, 30.2 minutes and 208.5 CPU
minutes (user 12,431 s, system 78 s) half an hour after that, again with the same figures.
