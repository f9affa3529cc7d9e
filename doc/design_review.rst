Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and arithmetic, against the specification and the locked limits. Each finding below is a failing case worked through step by step, with its severity, the fix, and the run that now covers it. A second review of the architecture added the last row. Results are from the schematic (transistor-level netlists with estimated wire loads) in the sign-off run of ``signoff/isspra.toml`` of 2026-12-20 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench, row or run, and its result
   * - 1
     - At ss_cold and 1.62 V a follower-fed complementary amplifier in d2s has no operating point, because Vtn + \|Vtp\| of the standard devices is 1.59 V.
     - serious
     - d2s couples each input through a MIM cap onto a self-biased amplifier of nfet_01v8_lvt and pfet_01v8_lvt.
     - duty and divide_range at ss_cold: 49.0 to 50.1% over 6 samples and 100 of 100 cycles in all six runs. d2s alone on a stand-in driver at ss_cold and at ff, 125 C, 1.62 V (a development run outside CI): it switches at both, 48.3 to 50.7% with mismatch.
   * - 2
     - At ss_cold a pfet_01v8 mirror in the OTA needs \|Vgs\| above 1.1 V and leaves the input pair under 0.1 V.
     - serious
     - The OTA mirror is pfet_01v8_lvt.
     - loop_phase_margin at ss_cold: 82.7 degrees. swing at ss_cold: 417 to 447 mV.
   * - 3
     - With every OTA current a copy of vbn, vbn = 0 is a stable state and leakage takes milliseconds to leave it.
     - serious
     - The OTA takes its bias from its own res_high_po and nfet-diode branch, and fb is the non-inverting input.
     - startup at every corner, from vbn discharged: 160 to 646 ns (worst at ss_hot), output dividing after it.
   * - 4
     - A swing bench with a static clock reads the symmetric state (I R / 2), a static level can't pass the input coupling caps, and a DC start hides a loop of the wrong sign.
     - serious
     - The swing bench clocks the dividers directly with static levels, ramps vdd with uic, kicks each slave and prints a latch only when its high side carries under 5% of the tail.
     - swing at every corner: 328 to 485 mV, every latch decided.
   * - 5
     - Speed budgeted at tt on the schematic falls under 2.0 GHz at ss_hot once extracted, and the inbuf output pole sits near 1.6 GHz at ss_hot.
     - serious
     - Speed is budgeted at ss_hot after extraction. div2a uses LVT pairs and a one-unit load, and the buffer's output stage is kept narrow.
     - div2a free-runs at 8.5 GHz (tt) and 7.1 GHz (ss_hot) referred to the input, and the inbuf output pole is 4.4 GHz at ss_hot (development runs outside CI, with vbn from a stand-in diode at 0.83 V). divide_range and sensitivity at ss_hot: 100 of 100 cycles and 77 to 88 mVpp. The extracted runs wait for the drawn div2a.
   * - 6
     - The CPU budget undercounted the runs and left out the model bench, which puts a 2-core CI near its 120 minutes.
     - serious
     - Benches are costed in input cycles, with short sensitivity steps and a 0.5 GHz start-up run.
     - Measured CPU time of every bench at every corner and the wall time of the whole run, in the README.
   * - 7
     - Sizing Cc from the OTA alone puts the crossover beside the 50 MHz output pole, at 40 to 52 degrees.
     - moderate
     - Cc (2 pF) comes from the whole loop gain, the input pair is degenerated, and the nulling resistor is 11 kOhm, above 1.5/gm2 at ss_hot.
     - loop_phase_margin at every corner: 80.0 to 82.7 degrees.
   * - 8
     - Failing bisection steps leave measures that find nothing and void the run, and near self-oscillation every sample prints the same floor.
     - moderate
     - The step measures are in the bench's may_fail, the floor is 2 mVpp with 2 mV resolution, and clk_mvpp is printed beside.
     - sensitivity with 4 samples at every corner: 22 to 88 mVpp.
   * - 9
     - At ff_cold the swing settles before vdd reaches 90%, so a measure from 90% finds nothing or goes negative.
     - moderate
     - settle_ns is max(0, last exit from the 2% band minus t90), printed only when the 8 cycles after it are correct.
     - startup at ff_cold: 160 ns. The bench's unit test checks the zero case.
   * - 10
     - With the run ending at the settle time plus 100 output periods, edge 100 at 0.5 GHz falls outside and the count reads 99.
     - moderate
     - Every transient runs to the settle time plus (N + 2) output periods.
     - divide_range at 0.5 GHz: 100 of 100 cycles at every corner.
   * - 11
     - The self-test's count and pass go stale when the prescaler stops, and a 12-bit counter wraps a free-running divider onto the expected count.
     - moderate
     - Pass is decided in the reference domain with a done handshake and a time-out, and the counter saturates.
     - Not built yet. selftest_bench and selftest_reset are on the pending list.
   * - 12
     - Sampling at each edge folds the node's white noise into half the edge rate, so a spot-density method reads 11 dB optimistic.
     - moderate
     - The noise bench integrates each stage's output noise, divides by its edge slope, folds it into half the output rate and adds the 1 MHz density. It prints the result as an estimate.
     - phase_noise (stretch): -134.3 dBc/Hz, an estimate. The bench's unit test checks the folding on kT/C stand-ins.
   * - 13
     - The duty bench measured 10 ns after the operating point, while the converter's input mean still drifts from the trip point towards the output mean. A steady 56% would read about 54% and pass.
     - moderate
     - The duty bench waits 150 ns, five and a half of the converter's measured time constants at 1.6 GHz, and prints duty_pct only when two successive 16-period averages agree within 0.2 points. The trip point lies within 45 mV of vdd/2 at every corner.
     - duty at every corner with 6 samples: drift under 0.02 points in every run. With a 10 ns wait on a stand-in driver at ss_cold the averages differ by 1.8 points and no figure is printed (a development run outside CI).
