Design review
=============

The plan of the column was reviewed before design work by reviewers who had no part in it
and read only the requirements and the plan. A second set of cases came from a later reading
of the plan and the specification. Each finding below is a failing case that was shown on the
plan, with the fix that the design carries and the run that covers it. A run named here that
has not been made yet is marked as open, and its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pixels were reset while the OTA was still in unity gain, so the n-well charge on
       Cs_n (about 240 fF x 0.8 V) left through the OTA output and the n-well read gain was
       near zero.
     - blocks function rows
     - The OTA leaves unity gain and Cf closes before the row driver resets the pixels.
       Calibration runs the n-well half of the read sequence exactly.
     - column bench, read_gain_n and read_gain_p at every corner; linearity bench
   * - 2
     - About 20 flops and 60 gates on vddl leak 150 to 300 nA at fast_hot, and a running
       clock into them costs about 0.3 uA a flop.
     - blocks powerdown_current
     - The logic rail is switched off in power-down (see case 12), the clock is gated by
       en in a plain AND, and reset is held until two gated clocks after en rises.
     - powerdown bench at fast_hot with clk running and the logic as kit cells
   * - 3
     - Each 3 nA DAC gate line takes 4 to 11 us to settle from power-down, and a 10 %
       difference between units and sink moves code 32 by 3 LSB.
     - blocks calibration_loop
     - Replica diodes carrying 2 uA drive both gate lines for the first 2 us after enable.
     - dac bench (unit and sink error at the first window); column bench, dac_unit_na and
       dac_sink_na over the first DAC window, run once at slow_cold (3.43 nA and 3.21 nA in the CI run of commit 7e90d40)
   * - 4
     - The p+ path clipped at 3.0 V: col_p reached 2.65 V and vout 2.48 V with vrst_p = 0.6 V.
     - blocks nonlinearity_p
     - vrst_p = 0.5 V, vref = 1.4 V, vout from 0.6 V to 2.4 V; the OTA is linear from
       0.55 V to 2.45 V at 3.0 V.
     - linearity bench at both slow corners
   * - 5
     - The DAC window shared its first edge with the OTA reset release, so about 0.3 fC of
       steering-switch overlap charge landed on Cf or not depending on level-shifter skew.
     - degrades calibration_loop
     - The window opens five clocks after the transfer step and stays one clock wide.
     - calibration_loop
   * - 6
     - The comparator followed vout through the read swing and the floating coupling plates
       carried the sg13_lv latch inputs to about 1.6 V.
     - device stress
     - Outside calibration decisions and the monitor mode the preamplifier input is parked at
       vcmp and the latch-side plates are clamped to vddl, also in power-down.
     - comparator bench (plates at vddl under a 1 V input swing); column bench,
       latch_input_max_v over the row read
   * - 7
     - A seed's comparator offset cannot be compared with its calibration across two decks,
       because mismatch draws follow the parse order.
     - makes calibration_loop meaningless
     - A separate comparator reference vcmp and a monitor mode: after ready the bench ramps
       vcmp and reads cmp in the same run.
     - column bench, cal_error_lsb
   * - 8
     - CI time was underestimated.
     - degrades the CI aim
     - Every item counted, the faults aimed at short benches.
     - README states the measured times
   * - 9
     - The comparator sees the column output noise (0.31 mV) as well as its own (0.20 mV).
     - minor
     - 0.37 mV in the offset budget; the model adds seeded decision noise.
     - offset_model (open, the model is not built)
   * - 10
     - Each steered DAC unit's drain node holds the summing-node error when the window
       closes, so a window early in a slewing transfer bends the p+ gain by 0.3 to 1.2 %.
     - can block nonlinearity_p
     - Same as case 5: the window waits until the summing node is back near vcm.
     - linearity bench at slow_hot
   * - 11
     - The column bench runs the logic in Icarus, which draws no vddl current.
     - makes active_power incomplete
     - active_power comes from a bench with the synthesised logic as kit cells, averaged over
       a row read.
     - power bench (open: the run with the logic on transistors does not finish, see
       signoff/pending); the column bench prints read_uw without the logic
   * - 12
     - A ground footer under the logic is shorted on silicon: the kit cells tie their NMOS
       bodies to their VSS rail, whose taps contact the common substrate at vss. In SPICE the
       switched ground floats and hides this.
     - blocks powerdown_current on silicon
     - An sg13_hv NMOS header between vddl and the logic rail vddl_sw, with its gate at 3.3 V
       from en; the logic ground stays on vss. The output clamps are always-on cells with en
       as one input, so their unpowered inputs cannot reach the column.
     - powerdown bench; the header is in logic_power
   * - 13
     - The p+ reset NMOS has its gate at 0 V. When the n-well pulls p+ below vrst_p, the
       device conducts: at ff, 85 C and W/L = 0.5/0.45 it passes 5 pA at p+ = 0 V and 2.6 nA at
       -0.2 V, against 0.6 pA of photocurrent in a 10 ms exposure. Microsecond benches cannot
       see it.
     - corrupts both junctions' signal
     - Open. The floor of p+ is about +0.17 V (leakage 10 % of 0.6 pA), so vrst_p and the
       exposure limit must be chosen from it, or the row driver must hold the reset gate
       below 0 V. Figures from a DC sweep of the reset device at ff and 85 C.
     - pending: a bench with real photocurrent and exposure time
   * - 14
     - Nothing told the ADC when each junction's output is valid, and a transfer of 1.4 us
       ended before the 1.5 us of specified settling.
     - loses the pixel value
     - The logic gives two strobes, sample_n and sample_p, high from 1.5 us to 1.6 us after
       each transfer step, at least 0.1 us before the OTA resets. Transfers are 20 clocks.
     - column bench reads vout at the falling edge of each strobe
