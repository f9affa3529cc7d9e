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

Review of the first cut
-----------------------

The first cut was reviewed once it met every binding row on the schematic. The review read every cell and bench and the sign-off values, and made runs of its own on the landed cells: a 20 mVpp, 10 MHz tone on vdd at 1 GHz in (tt), the chain's delays node by node, and the divide bench up to 8.5 GHz at tt and ss_hot. A later review of the amended architecture added rows 19 to 23, and a review of the divide-by-8 amendment the rows of the last section. Results below are from the sign-off run of ``signoff/isspra.toml`` described in the README, with div2a extracted and the other blocks as schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench, row or run, and its result
   * - 14
     - Under a 20 mVpp, 10 MHz supply tone at 1 GHz in, out moved 38 ps pp, three times a divide-by-4 of the PDK's flip-flops under the same tone (12.7 ps pp). 36 ps of it was d2s, whose single-ended amplifiers tripped at vdd/2 while div2b's common mode follows vdd, and whose squaring inverters fought a keeper of nearly their strength.
     - serious
     - d2s is one self-biased complementary amplifier that compares inp with inn, followed by two inverters and a keeper of a tenth of the inverter it loads. The supply_jitter bench compares the prescaler with the CMOS divider in one deck. The ratio of 0.33 is not met: the converter's own delay (181 to 202 ps at tt, against a 150 ps budget) moves about 0.18 ps/mV.
     - supply_jitter at every corner, 1 and 10 MHz: see the README. The row is on the pending list with its attempts.
   * - 15
     - The clock and sense pairs ran at 47 to 78 uA/um, the tails kept 0.18 to 0.24 V at the ss corners in triode, the latch currents spread from -11% to +5% of the replica ratio and the ss_hot swings reached 485 mV.
     - serious
     - Every device of each latch stack carries 22 uA/um with the whole tail (0.24 V overdrive at ss_hot). div2a latches run at 0.35 mA on two-unit loads and div2b latches at 0.175 mA on four, with two units between div2b's clock pair and tail so that its tail sits where div2a's does.
     - swing at every corner prints each tail's headroom above the replica tail's saturation voltage: at least 108 mV at ss_hot with div2a extracted. sensitivity at every corner with 4 samples: see the README.
   * - 16
     - The swing bench clocked the latches from fixed levels that the running circuit never has, and overstated the tail headroom where it is shortest.
     - moderate
     - The swing bench runs the whole circuit at 0.5 GHz after a supply ramp with vbn discharged, and reads each latch at the end of a half period of its own clock.
     - swing at every corner: see the README. Its unit tests read a running stand-in with known levels.
   * - 17
     - vbn moved 19 mV pp under the 20 mVpp tone, because the amplifier's pfet output stage was referred to vdd.
     - moderate
     - The replica amplifier's first stage mirrors both halves of its pair to the output, and its second stage is an nfet with the Miller capacitor across it, so vbn is referred to ground.
     - supply_jitter prints vbn's tone: under 0.5 mVpp at tt at both tones.
   * - 18
     - The noise bench's static copies drove no next stage and sat at assumed clock levels.
     - moderate
     - The static copies are held at the clock and data levels read from the running circuit, and the buffer copy drives a first-stage copy.
     - phase_noise (stretch): see the README. It is an estimate from .noise.
   * - 19
     - A complementary amplifier fed directly from div2b has no pfet current at div2b's crossing level, and with each gate biased from its own drain, out rests mid-rail with no input, draws crowbar current and chatters.
     - serious
     - The input is AC-coupled, both gates are biased from the amplifier's own bias node through equal 100 kOhm res_high_po, and a 10% wider output-side pfet with the keeper lets an idle out rest at a rail.
     - duty and divide_range at every corner. The converter alone with no input rests at a rail at tt, ff_cold, ss_cold and ff at 125 C and 1.62 V (development runs). The whole circuit with no input is in the crossings record.
   * - 20
     - Widening only the clock pairs would pull the buffer's output pole under 4 GHz at ss_hot and cost up to 1.6 mA to restore.
     - serious
     - One density rule for every stack device, paid for with lower tail currents and longer loads. The buffer's second stage runs at 0.93 mA on 0.75-unit loads, with its pole at 4.6 GHz at ss_hot (AC at the operating point of the whole circuit, a development run).
     - supply_current at tt, divide_fast, and sensitivity at ss_hot: see the README.
   * - 21
     - A third of the CMOS reference for the converter alone left nothing for the CML path, which already moved about 2 ps through vbn.
     - serious
     - The CML path's share is printed on its own (cml_tone_ps, div2b's crossing). With vbn referred to ground it is 0.06 to 0.65 ps over the corners.
     - supply_jitter at every corner.
   * - 22
     - A flip-flop reference at 1 GHz is at its limit at the slow corners, and a peak-to-peak TIE carries the simulator's floor.
     - serious
     - supply_jitter runs at 0.5 GHz in, fits the TIE's component at the tone over a whole number of tone periods, and was checked once with the time step halved.
     - Halving the step at tt moved the ratio from 0.349 to 0.345 at 1 MHz and from 0.705 to 0.679 at 10 MHz (development runs of the earlier bias amplifier).
   * - 23
     - The swing read as high minus low output is R (I_on - I_off), up to 24 mV low at ss_hot.
     - moderate
     - The swing is the sum of the two drops from the top of the loads, which is I R exactly.
     - swing at every corner.
   * - 24
     - The self-test's stopped prescaler assumes that out stops, but with no input the transistors free-run and out runs at 0.56 to 0.80 GHz, faster than the 4 ns at which the counter is timed, so its count is not defined there.
     - moderate
     - None in the logic. A free-running out gives 3584 counts or more, which saturate or lie far above every expected value up to 1.0 GHz in, and a count corrupted by timing would have to land within one of the expected value to pass. The datasheet tells you so.
     - selftest_bench, with a stopped and a free-running prescaler on the model. The idle bench of the crossings record gives out's rate with no input.

Review of the divide-by-8 amendment
-----------------------------------

The divide-by-8 path was reviewed before it was built, by the same method, against the amended architecture. Results below are from the sign-off run of ``signoff/isspra.toml`` described in the README, with div2a extracted and the other blocks as schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench, row or run, and its result
   * - 25
     - div2c and the select flip-flop sized only to toggle at fin/4 take about 0.67 ns a latch at ss_hot, so at 2.0 GHz in the mux changes over about 1.43 ns after q2's edge, past the 1 ns window in which q2 and q3 are both low, and out carries a runt of 0.43 to 0.57 ns.
     - serious
     - div2c is a second instance of div2b at its full current, and the select's latches run at 58 and 87.5 uA, sized for the change-over delay rather than the toggle rate. A half-current div2c moved the select's crossing from 294 to 359 ps after q2's fall at ss_hot and was not kept (design failure log). The limit on the shortest pulse is 0.75 of 2/fin, since a correct change gives T/2 - d_c.
     - mode_change_pulse and mode_change_settle at every corner, with changeover_ps printed beside: the shortest pulse is 0.837 to 0.870 of 2/fin and the settle 1.97 to 2.12 divide-by-8 periods over the four corners, and the change-over takes 203 to 294 ps, worst at ss_hot.
   * - 26
     - A low-current CML latch resolves with a time constant of 50 to 150 ps. With a single flip-flop, a div8 edge within a few ps of q3's edge leaves the master near balance after the window closes, and eight fixed phases never land there.
     - moderate
     - A CML latch transparent while q3 is low takes div8 ahead of the flip-flop, and holds while the master tracks it, so it has half a q3 period to resolve. The review proposed a latch transparent while q3 is high, which would close with the master and give it no time, so the phase was turned.
     - ``make metastability`` at ss_hot, 2.0 GHz, 200 mVpp, div2a extracted and the other blocks as schematics: div8's edge bisected against q3 to 0.14 fs. The first latch resolved within 1026 ps at worst (a fitted time constant of 73 ps), about 1 ns before the master closes, and out's shortest pulse over the search was 0.975 of 2/fin (recorded in the datasheet).
   * - 27
     - div2b's outputs change after its clkp falls. A div2c wired as div2b toggles after q2 falls, and a select that changes sel after q3 rises switches where q2 and q3 differ, which leaves runts of 0.2 to 0.3 ns at every phase while both divide rows still pass.
     - moderate
     - Every stage and the select take clkp from the upstream outp and change their outputs after clkp falls, so sel changes after q3 falls. The planted fault exchanges the select flip-flop's clock pair.
     - mode_change at every corner, with no pulse under 0.837 of 2/fin. Under the select_clock_exchanged fault the shortest pulse falls to 0.151 to 0.260 of 2/fin at the four corners, and the fault fails mode_change_pulse.
   * - 28
     - The run-time budget left out that about 54 more MOSFETs on the top's 117 slow every whole-circuit bench by about 46%, and that mode_change costs 130 to 220 s a run. CI would take 45 to 57 minutes.
     - serious
     - Tails of the buffer, div2b and the replica written as one unit finger with m copies and mult set to the count, so they keep the whole tail's mismatch spread. The tails of the select and the mux are written with m alone, which overstates their mismatch by the root of the count and bears on no row. The sensitivity bisection starts on 2 to 66 mVpp in 5 steps, with the wide bracket as its fallback. The divide and sensitivity benches cap their step at a fiftieth of an input period. The replica fault's entry on the model's current runs on the short model_current bench. Both configurations run at once.
     - CI wall time on 8 cores and each bench's CPU time in the README: .ci/run took 55 min 04 s and 316 CPU-minutes on a clean clone (b705c0c), against 34 to 36 min before the path. The 30 minutes are not held, and ci-time stays on the pending list.

Review of the quiet-rail amendment
----------------------------------

The quiet rail for the converter was reviewed before it was built, by the same method, against the amended architecture, with a probe of the follower at its operating point. Results below are from the sign-off run of ``signoff/isspra.toml`` described in the README (.ci/run on a clean clone of 71fdc49, div2a extracted and the other blocks, the rail among them, as schematics), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench, row or run, and its result
   * - 29
     - A native follower with its gate and drain at vdd = 1.62 V sits in triode at 125 C (gm 1.8 to 2.1 mS against gds 1.6 to 2.4 mS), so vddq follows 0.44 to 0.57 of a tone on vdd however low the gate filter's corner is.
     - serious
     - The follower is the native nfet_03v3_nvt at L = 0.9 um, the longest that the PDK bins, 160 um wide. Its threshold lies about 0.3 V above the 0.5 um device's, which keeps it saturated with its gate at vdd at every corner (Vds 0.25 V against Vdsat 0.15 V at ss_hot in a development run of the rail bench), and it passes 0.055 to 0.07 of a drain tone (development probes at its operating point). So the gate needs no drop below vdd. Its gate sits behind 300 kOhm and 10 pF (53 kHz), and vddq lies 0.26 to 0.36 V under vdd. The converter was redesigned for that rail, with its driver on vddq.
     - rail_rejection at 1, 10 and 50 MHz at every corner: 0.28 to 1.91 mVpp against 3 mVpp, with vddq at 1.283 to 1.619 V. Under the rail_filter_bypassed fault (the follower's gate on vdd) vddq carries 7.6 to 17.9 mVpp and the row fails in all twelve cases. The rail bench at the five crossings read at most 2.18 mVpp (ff_hot_low, 1 MHz, doc/crossings.rst).
   * - 30
     - A gate filter slow enough to reject 1 MHz lags a 1 us supply ramp by about 1 V and settles 3 to 6 us later, past the 2000 ns start-up row, and a start-up bench that reads only the swing would pass a converter on a half-charged rail. supply_jitter's settle would also see the filter's transient as drift.
     - serious
     - An HVT pfet across the filter's resistor holds the gate at vdd while a power-good from vbn, delayed by about 1.5 us, keeps it on. Released, it conducts 0.15 pS at ss_hot. The start-up bench reads vddq beside the replica swing and prints the later of the two settle times, and runs on to 9 us while either still moves. supply_jitter starts from the operating point, where the filter is at its steady state.
     - startup at every corner: the later settle is 119 to 223 ns, vddq's own 97 to 129 ns. supply_jitter at ss_cold and 1 MHz gives a figure (0.046, with the reference's drift at 0.28 ps), once its fit carries the tone's second and third harmonics (design failure log).
   * - 31
     - The aim of 0.15 at every corner is partly spent before the rail acts: the CML path's share is 0.04 to 0.08 of the reference, and a driver left on vdd adds 0.07 to 0.085.
     - moderate
     - The driver sits on vddq (on vdd the ratio read 0.244 at tt and 10 MHz, against 0.125 on vddq in a development run), with 16 pF on vddq, so out swings from vss to vddq and the datasheet gives its level. The converter's tail is twice the replica's length, because the input's common mode rides on vdd and moved the current of a short tail (design failure log).
     - supply_jitter at its twelve cases: 0.023 to 0.243 against the row's 0.33, with cml_tone_ps at 0.19 to 1.25 ps and vddq's tone at 0.07 to 1.92 mVpp. The aim of 0.15 is missed at tt at 10 and 50 MHz (0.203 and 0.217), at ss_hot at 10 MHz (0.185) and at ff_cold at 50 MHz (0.243), and the pending list says so.

Review of the run-time and drawing amendment
--------------------------------------------

The plan to cut CI's run time and to remove div2c's pattern from the divide-by-4 output was reviewed before it was built, by the same method, against the amended architecture and the landed cells, with no simulation. Results below are from the sign-off run of ``signoff/isspra.toml`` described in the README (.ci/run on a clean clone of 6a3496f, div2a extracted with its fingers merged and the other blocks as schematics), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench, row or run, and its result
   * - 32
     - A div2c stopped by an enable of div8 or sel alone: at 2.0 GHz and tt, a div8 pulse that ends in q3's first high phase lets the select's master take a 1, then stops div2c and forces q3 low while sel is still low, so the mux switches to a q3 resting low while q2 is high, a pulse of 0.25 to 0.5 of 2/fin against the row's 0.75. mode_change, with its changes 5 q3 periods apart, never covers it.
     - serious
     - div2c is not stopped, so it has no enable and the case cannot arise. The mux isolates its deselected pair instead: an LVT pfet on the low select holds that pair's common source up, and a twin of each input-b device with its drain on the opposite output and its source on vdd makes each q3 edge kick both outputs alike. The sequencing of a mode change is as before, and the 0.35 mA that a stop would save is not needed (3.61 mA at tt against 4.2).
     - mode_change at every corner: shortest pulse 0.851 to 0.885 of 2/fin, change-over 216 to 315 ps, settle 1.99 to 2.07 periods. divide_alternation at every corner: 0.022 to 0.236 ps against 0.3.
   * - 33
     - The 200 CPU-minutes add up with no slack, and Magic's one device a finger would make every whole-circuit bench about 70% slower once the buffer and div2b are drawn.
     - serious
     - div2a is simulated from its extraction with parallel fingers merged into one instance with m and mult at the count, every capacitance kept (92 MOSFET instances become 21). Step caps were loosened where no figure moved (swing, mode_change, sensitivity, stage, divide with div8 high), and the model bench bisects the whole circuit near the model's figure first. Each change was measured before and after at tt (README, Run time).
     - .ci/run on a clean clone: 67.8 CPU-minutes and 12 min 24 s on 8 cores (AMD EPYC). Per-bench CPU at tt in one sitting: 76.6 against 144.6 CPU-minutes over CI's runs, a ratio of 0.53. The stage bench gave the same figures from both netlists at tt and ss_hot, the model bench the same fmax, and LVS still matches.
   * - 34
     - Running the tones together fits every tone over one window of the lowest, so each run costs the 1 MHz run, and at ss_cold a combined run could lose every tone to the reference's drift.
     - moderate
     - The tones were tried together and not taken. At tt and ss_hot the figures held within 3 to 4% and the run cost 0.63 of three, but at ff_cold the prescaler's figures moved by 10 to 32% and at ss_cold the reference's by 7.5%, because the tones do not superpose there. The row keeps one tone a run, and its line of the budget stays at three runs a corner. The reference's drift stayed under the 1 ps refusal at every corner in the combined runs.
     - supply_jitter at every corner and tone, ss_cold with a figure: 0.029 to 0.253 against 0.33, the reference's drift 0.53 ps at most. Combined runs at the four corners on 05a8a20 (development runs, design failure log).
   * - 35
     - Switching div2c's tail gates between vss and vbn draws 60 to 100 fC from vbn, drops it by 30 to 65 mV and starves every tail for 3 to 4 ns, so q3's first swing after a start falls short of a clear low.
     - moderate
     - Does not arise: div2c runs in both modes and no tail gate or tail current is switched, so vbn takes no step from a mode change.
     - No run: nothing switches. The loop and swing rows cover vbn as before (91.8 to 96.4 degrees, 335.2 to 470.95 mV).
   * - 36
     - A signed alternation_ps fails a correct design, because a true zero reads a hair negative at some corners and signoff fails a figure that meets a lone maximum only by being negative.
     - moderate
     - The divide bench prints the magnitude of the difference between the mean odd and the mean even period, and only when every counted cycle is correct.
     - divide at every corner at 2.0 GHz (0.022 to 0.236 ps). Unit tests: stand-ins with odd periods 2 ps longer and even periods 3 ps longer read 2.00 and 3.00 ps, an ideal divider reads zero, and a missing, extra or drifting edge or a stopped output prints no figure.
   * - 37
     - After 2 or 4 us off, late still holds the start-up switch off, so vddq recovers through the 3 us filter.
     - serious
     - An nfet on vbnlow empties late in every ramp.
     - startup_power_cycle, 8394f75's sign-off: 119 to 227 ns.
