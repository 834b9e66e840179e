Vertical fixed-pattern noise
============================

Every column of the sensor has its own output offset, and the columns' spread shows up as
vertical stripes. The column trims its own offset at each enable, so what is left is the
spread of the trimmed offsets. We predict it for a sensor of 184 columns with the model:
each column is one fixed mismatch seed of the ``offset_model`` bench at tt.

How a column is simulated
-------------------------

For one seed the bench runs two ngspice decks and the model. bench/offset_seed.spice runs the
extracted core with its DAC in the order of a row read: the n-well transfer and the p+
transfer, each with its DAC window at code 32, then eleven weight windows, each with its code
set a clock ahead as the logic sets it, and the first of them again, whose move is the row
reference_move. bench/offset_comparator.spice finds the comparator's threshold by a binary
search of eight decisions in its own auto-zero, select and latch sequence.
measure/offset_model.tcl turns the records into the parameter file (each transfer's offset,
the DAC's zero step, its ten bit weights and extra unit, the comparator's threshold) and runs
the model, which calibrates with the real logic and reads a dark row. The untrimmed figure is
the transfer offset with the code-32 window, the column's own offset is the same less the
window's step, and the residual is the dark read's output after calibration, each against
vref. The model adds a seeded decision noise of 0.583 mV to every comparator decision: the
column's output noise that the noise bench estimates at slow_hot with the comparator's own, in
power.

``make fpn`` runs ``tclsh long/fpn.tcl``, which runs the bench for seeds 1 to 184 through
``signoff sim`` on two cores, then writes build/fpn/fpn.csv (one row a column),
build/fpn/summary.txt and the plot build/fpn/fpn.png. The plot uses matplotlib, which the
script installs into a virtual environment under build/venv on its first run. A seed whose
bench fails is listed as failed in the summary, and the script then exits non-zero.

Result
------

The run below is ``signoff sim signoff/alncolumntrim.toml offset_model --corner tt --samples
184 -j 4 --out build/fpn/sim`` at commit ce773c0 on 2026-12-24, then ``tclsh long/fpn.tcl
--collect``. It took 70.7 CPU minutes (1,069 s on four cores) and 22.8 CPU s a seed on
average, 31.9 s at most, with the machine shared. Seed 153 failed: its comparator deck
stopped with timestep too small at node vcm, behind 100 ohm and 10 pF, at a strobe. The deck
now takes vcm from an ideal source, as it takes its supplies (doc/design_failures.rst), and the
183 other columns are below. The figures come from the model fed by decks of the extracted
core.

.. list-table::
   :header-rows: 1

   * - Junction
     - Own offset (no DAC)
     - Untrimmed
     - DAC zero step
     - Trimmed
   * - n-well/p-substrate
     - 0.067 mV sigma, mean -1.883 mV
     - 0.139 mV sigma, mean -1.792 mV
     - 0.105 mV sigma, mean 0.092 mV
     - 0.580 mV sigma, mean 0.429 mV
   * - p+/n-well
     - 0.089 mV sigma, mean -2.396 mV
     - 0.151 mV sigma, mean -2.329 mV
     - 0.106 mV sigma, mean 0.067 mV
     - 0.583 mV sigma, mean -0.108 mV

The trimmed spread meets the specification's 3 mV sigma and its 1.5 mV stretch. Judged
against what it trims, though, the calibration takes out the columns' common offset of about
-1.8 and -2.3 mV but widens their spread from 0.14 to 0.58 mV sigma. The spread after trim is
the decision noise that the calibration's last decisions freeze into each column's code, on
top of the quantisation of a 0.72 mV LSB (0.21 mV sigma), while the comparator's threshold
spreads only 0.03 to 0.06 mV. Over a sensor the total offset falls from about 1.8 mV rms to
0.72 mV rms, but the column-to-column part, which shows as vertical stripes, grows by about
four. Averaging the last decisions, or a calibration that keeps its code when the offset is
within the noise, would change that; neither is built.

.. image:: fpn.png
   :width: 560
