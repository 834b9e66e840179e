Vertical fixed-pattern noise
============================

Every column of the sensor has its own output offset, and the columns' spread shows up as
vertical stripes. The column trims its own offset at each enable, so what is left is the
spread of the trimmed offsets. We predict it for a sensor of 184 columns with the model:
each column is one fixed mismatch seed of the ``offset_model`` bench at tt.

How a column is simulated
-------------------------

For one seed the bench runs a single ngspice deck, bench/offset_seed.spice, on the extracted
core with its DAC and on the comparator, and takes from it the parameters that the model
needs: the n-well and p+ transfer offsets at code 32, the six DAC bit weights and the
comparator threshold. The deck keeps the logic's timing. The n-well transfer and its strobe
are those of a calibration cycle, each bit weight comes from a window of its own with the
code set 14 clocks ahead as the logic sets it, the p+ transfer is that of a row read, and
the comparator's threshold is found by a binary search over six decisions in its own
auto-zero, select and latch sequence. measure/offset_model.tcl turns the waveforms into
the parameter file and runs the model, which calibrates with the real logic and reads a
dark row. The untrimmed figure is the transfer offset at code 32, and the residual figure is
the dark read's output after calibration, both against vref. The model adds a seeded
decision noise of 0.582 mV to every comparator decision.

``make fpn`` runs ``tclsh long/fpn.tcl``, which runs the bench for seeds 1 to 184 through
``signoff sim`` on two cores, then writes build/fpn/fpn.csv (one row a column),
build/fpn/summary.txt and the plot build/fpn/fpn.png. The plot uses matplotlib, which the
script installs into a virtual environment under build/venv on its first run. A seed whose
bench fails is listed as failed in the summary, and the script then exits non-zero.

Result
------

The run below is of the former DAC (units against a fixed sink) and the former one-stage
comparator. It has not been repeated on the sign-magnitude DAC and the two-stage comparator;
for those, the offset_model rows of the CI run of commit f80e4a0 (30 seeds a corner) give a
residual of 0.42 to 0.57 mV sigma (README, Results).

The run below is ``tclsh long/fpn.tcl`` on the working tree of 2026-12-23, on top of commit
1eb1663, whose circuits, layout, logic, model and offset deck are those of commit 601df26. It
started at 09:41 UTC, simulated all 184 seeds at tt with no failure, and took 91 CPU minutes
(2741 s on two cores). The figures come from the model fed by decks of the extracted core.

.. list-table::
   :header-rows: 1

   * - Junction
     - Untrimmed sigma
     - Untrimmed mean
     - Trimmed sigma
     - Trimmed mean
   * - n-well/p-substrate
     - 4.714 mV
     - -3.243 mV
     - 1.285 mV
     - 0.516 mV
   * - p+/n-well
     - 4.719 mV
     - -2.932 mV
     - 1.291 mV
     - 0.827 mV

Calibration cuts the vertical fixed-pattern noise by a factor of about 3.7 for both
junctions, to well under the specification's 3 mV sigma. What is left is mostly the
comparator's own threshold, about 1.07 mV sigma over the seeds (its latch offset divided by
the preamplifier's gain), with the decision noise and the trim step. An ngspice deck took
29.3 CPU seconds on average and 40.9 s at most, three times the 10 s that the plan allowed a
seed (doc/run_time.rst).

.. image:: fpn.png
   :width: 560
