Crossings
=========

The four signed-off corners (tt, ss_hot, ss_cold, ff_cold) pair slow transistors with high passives and fast transistors with low ones, at the supply that hurts each most. The specification's ranges also allow the crossings below, where transistors, passives, supply and temperature pull against each other. Each block's shortest bench was run once at every crossing with ``make crossings``, outside CI, on the cells of the revision before the divide-by-8 path: div2a extracted, the other blocks as schematics with their wire loads. The divide-by-8 path's benches were run at the same crossings on the present cells, and `Divide-by-8 path`_ gives their results. The configuration is ``crossings/isspra_crossings.toml``, which adds these corners to the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_hot_rclow
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_cold_rchigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_rchigh
     - ff
     - 1.62 V
     - 125 C
     - high

Results
-------

Every block worked at every crossing, and every figure lies inside its row's limits. The buffer and div2a were run with the stage bench, div2b and the converter with the divide bench, the bias with the loop, swing and start-up benches, and the converter's duty cycle with two mismatch samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_hot_rclow
     - ss_cold_rclow
     - ff_cold_rchigh
     - ff_hot_rchigh
   * - stage, cycles at 0.5 and 2.0 GHz, 200 mVpp
     - 100, 100
     - 100, 100
     - 100, 100
     - 100, 100
     - 100, 100
   * - divide, cycles at 0.5 and 2.0 GHz, 200 mVpp
     - 100, 100
     - 100, 100
     - 100, 100
     - 100, 100
     - 100, 100
   * - divide, supply current at 2.0 GHz (mA)
     - 2.99
     - 2.76
     - 2.62
     - 3.22
     - 2.92
   * - loop, phase margin (deg)
     - 89.3
     - 87.2
     - 92.9
     - 84.2
     - 97.1
   * - swing, four latches (mV)
     - 353 to 358
     - 348 to 355
     - 330 to 334
     - 442 to 447
     - 462 to 473
   * - swing, least tail headroom above the replica tail's saturation voltage (mV)
     - 317
     - 211
     - 268
     - 605
     - 213
   * - startup, settle time (ns)
     - 137
     - 140
     - 126
     - 135
     - 167
   * - duty at 1.6 GHz, two samples (%)
     - 51.2 to 51.6
     - 50.7 to 51.0
     - 49.9
     - 51.9 to 52.2
     - 51.4 to 51.8

The smallest swing, 330 mV at ss_cold_rclow, and the largest, 473 mV at ff_hot_rchigh, keep 30 and 27 mV from the specification's 300 and 500 mV.

Whole circuit with no input
---------------------------

With the inputs held at 0 V behind 50 ohm (the idle bench, over 100 ns after 200 ns), div2a free-runs, because its latches regenerate with the clock pair balanced. out is then a clean clock from rail to rail, with no chatter and no mid-rail level, at 0.56 to 0.80 GHz (56 to 80 rising edges in the window) over the five crossings and at tt and ss_cold (the same bench run with `signoff sim` at those two corners), and the circuit draws 2.58 to 3.32 mA. A user who must tell a missing VCO from a running one can't rely on out stopping, and the self-test's count should be judged against the expected value rather than against zero.

Divide-by-8 path
----------------

With div2c, the select and the mux in place, the divide bench at ratio 8 (0.5 and 2.0 GHz, 200 mVpp), the mode_change bench at 2.0 GHz, and the swing and loop benches, which read the new latches and carry their tails, were run once at every crossing with ``signoff sim`` on 2026-12-21, on the present cells (div2a extracted, the other blocks as schematics). Every run divided and every figure lies inside its row's limits. The stage bench of the buffer and div2a, the idle bench and the converter's duty were not run again at the crossings with the present cells. The start-up bench was, as the next section gives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Divide by 8, 0.5 and 2.0 GHz (cycles)
     - Supply current at 2.0 GHz, div8 high (mA)
     - Shortest pulse over 2/fin
     - Settle (periods of 8/fin)
     - q2 to select (ps)
     - Swing, every latch (mV)
     - Phase margin (deg)
   * - ff_hot_low
     - 100 and 100
     - 3.63
     - 0.869
     - 1.97
     - 220
     - 353 to 358
     - 86.1
   * - ss_hot_rclow
     - 100 and 100
     - 3.42
     - 0.890
     - 1.99
     - 224
     - 348 to 354
     - 84.3
   * - ss_cold_rclow
     - 100 and 100
     - 3.29
     - 0.902
     - 2.10
     - 212
     - 330 to 335
     - 89.3
   * - ff_cold_rchigh
     - 100 and 100
     - 3.78
     - 0.820
     - 1.96
     - 243
     - 441 to 448
     - 86.3
   * - ff_hot_rchigh
     - 100 and 100
     - 3.53
     - 0.822
     - 2.00
     - 286
     - 463 to 473
     - 93.9

The smallest swing, 330 mV at ss_cold_rclow, and the largest, 473 mV at ff_hot_rchigh, keep 30 and 27 mV from the specification's 300 and 500 mV, as before the path was added.

Quiet rail
----------

With the rail and the converter on it in place (71fdc49), the rail bench (a 20 mVpp tone on vdd, the converter running) and the loop bench, which carries the rail's and the converter's tails, were run once at every crossing with ``signoff sim`` on 2026-12-21. Every figure lies inside its row's limit. The duty bench with two mismatch samples read 48.5 to 52.1% at ratio 4 and 49.4 to 51.0% at ratio 8 over the five crossings, in a run of 9e8393f, before the converter's tail gate took its low-pass from vbn and while vbn had 2.9 pF; it was not run again on 71fdc49.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_hot_rclow
     - ss_cold_rclow
     - ff_cold_rchigh
     - ff_hot_rchigh
   * - rail, vddq's tone at 1, 10 and 50 MHz (mVpp)
     - 2.18, 1.00, 0.25
     - 1.98, 1.00, 0.71
     - 1.85, 0.83, 0.57
     - 1.53, 0.94, 0.60
     - 1.81, 0.73, 0.13
   * - rail, vddq (V)
     - 1.385
     - 1.359
     - 1.282
     - 1.618
     - 1.385
   * - loop, phase margin (deg)
     - 86.4
     - 84.5
     - 89.9
     - 87.6
     - 94.3

The rail's worst case, 2.18 mVpp at ff_hot_low and 1 MHz, keeps 0.82 mVpp from the 3 mVpp row, because the low passives lower the gate filter's resistance and capacitance and raise its corner.

Start-up after a power-down
---------------------------

The start-up bench was run once at every crossing with ``signoff sim`` on 2026-12-22, on the circuit of 78570f3 (div2a extracted, the other blocks as schematics), from a discharged circuit and after 2 and 4 us off with the return's 1 us ramp. Every run divided, and every figure lies inside the 2000 ns of both start-up rows.

.. list-table::
   :header-rows: 1

   * - Start-up (ns)
     - ff_hot_low
     - ss_hot_rclow
     - ss_cold_rclow
     - ff_cold_rchigh
     - ff_hot_rchigh
   * - discharged
     - 133
     - 135
     - 125
     - 137
     - 183
   * - after 2 us off
     - 133
     - 133
     - 123
     - 137
     - 191
   * - after 4 us off
     - 132
     - 134
     - 123
     - 137
     - 191
