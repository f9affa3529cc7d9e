# Isspra

Isspra is a clock prescaler for the PLL feedback path of a SKY130 microcontroller. It takes a differential 0.5 to 2.0 GHz VCO clock and returns a CMOS clock at a quarter of that rate, or an eighth while its div8 input is high, from a 1.62 to 1.98 V supply over -40 to 125 C. The clock path is resistive-load current-mode logic (CML): an input buffer, three master-slave divide-by-2 stages, a 2:1 mux that passes the second stage (div2b) or the third (div2c), and a converter that compares the mux's two outputs in a differential pair and squares the result into a CMOS clock. The converter runs from its own quiet rail, vddq, which a native nfet follower makes from vdd with its gate behind a 3 us low-pass filter, so a tone on vdd moves the converter's delay little, and its pair rejects the common mode that the CML stages hand it from vdd. A select block retimes div8 on div2c's output, so the mux changes over only while both of its inputs are low and out never carries a runt. A replica-bias loop sets the tail current of every CML stage so that each latch swings by the drop of a 50 uA reference current across a matched res_high_po resistor, which keeps the latch swing steady over process, supply and temperature. The first divide-by-2 stage (div2a), which sets the speed, is drawn in Magic and simulated from its extracted netlist.

```
                                                                               ┌───────┐
                                                                       vdd ──► │ rail  │◄── vbn
                                                                               └───┬───┘
                                                                                   │ vddq
 inp ─┐  ┌───────┐ ck1p/n ┌───────┐ ck2p/n ┌───────┐ q2p/n      ┌───────┐ qp/n ┌───▼───┐
 inn ─┴─►│ inbuf ├───────►│ div2a ├───────►│ div2b ├────┬──────►│  mux  ├─────►│  d2s  ├──► out  (CMOS, fin/4 or fin/8)
         └───────┘        └───────┘        └───────┘    │       └──▲──▲─┘      └───────┘
                                                        │    q3p/n │  │ selp/n
                                                        │  ┌───────┴┐ ┌┴───────┐
                                                        └─►│ div2c  ├►│ select │◄── div8  (CMOS)
                                                           └────────┘ └────────┘
 iref ──► bias (Rref, replica half-latch, two-stage Miller OTA) ──► vbn to every CML tail, the converter's tail and the rail
```

![Layout of div2a](doc/isspra_div2a_layout.png)

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit 71fdc49 on 2026-12-21 (both configurations of `make test`, both SIGNOFF PASS). Each bench simulates the whole circuit or the blocks it names with ngspice and the PDK's models, with div2a extracted from its layout (Magic, capacitance only) and the other blocks, the rail among them, as schematics with junction areas and estimated wire loads. signoff calls such a run "schematic" because not every block is drawn. Where gives the corner, input and mismatch sample of the worst figure, and Least and Greatest span every corner and sample of the row. doc/datasheet.rst holds the same rows with their typical values, and the datasheet's plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divides by 4 at typical, 100 output cycles | 100 | 100 | | tt, 2.0 GHz, 200 mVpp | 100 | 100 | met |
| Correct division from 0.5 to 2.0 GHz, at 200 mVpp and 1 Vpp | 100 | 100 | | every corner | 100 | 100 | met |
| Divides by 8 at typical with div8 high, 100 output cycles | 100 | 100 | | tt, 2.0 GHz, 200 mVpp | 100 | 100 | met |
| Correct division by 8 from 0.5 to 2.0 GHz, at 200 mVpp | 100 | 100 | | every corner | 100 | 100 | met |
| Input sensitivity at 2.0 GHz, with mismatch | at most 200 | 12 | mVpp | tt, sample 2 | 6 | 12 | met |
| Latch swing, single-ended I R, every latch | 300 to 500 | 470.4 | mV | ss_hot | 335.3 | 470.4 | met |
| Duty cycle at 1.6 GHz into 50 fF, with mismatch | 45 to 55 | 52.4 | % | ff_cold, sample 1 | 49.2 | 52.4 | met |
| Supply current at 2.0 GHz into 50 fF | at most 4.2 | 3.61 | mA | tt | 3.61 | 3.61 | met |
| Replica-bias loop phase margin | at least 55 | 91.8 | deg | ss_hot | 91.8 | 96.4 | met |
| Start-up from a supply ramp, the later of the swing and vddq | at most 2000 | 223 | ns | ss_cold | 119 | 223 | met |
| Highest divide frequency at 200 mVpp, model against transistors | at most 10 | 1.80 | % | ss_hot | 0.08 | 1.80 | met |
| Supply-induced jitter over the CMOS reference, 1, 10 and 50 MHz tones (project row) | at most 0.33 | 0.243 | | ff_cold, 50 MHz tone | 0.023 | 0.243 | met |
| vddq's tone under a 20 mVpp supply tone, 1, 10 and 50 MHz (project row) | at most 3 | 1.91 | mVpp | ff_cold, 1 MHz tone | 0.28 | 1.91 | met |
| Supply current of the model at 2.0 GHz, the larger mode, every corner (project row) | at most 4.2 | 3.69 | mA | ff_cold | 3.42 | 3.69 | met |
| Shortest pulse of out over 2/fin while div8 changes, 2.0 GHz (project row) | at least 0.75 | 0.859 | | ff_cold | 0.859 | 0.888 | met |
| Divide-by-8 periods from a change of div8 to the new ratio, 2.0 GHz (project row) | at most 3 | 2.12 | | ss_cold | 1.98 | 2.12 | met |
| Duty cycle with div8 high at 1.6 GHz, with mismatch (project row) | 45 to 55 | 51.2 | % | ff_cold, sample 1 | 49.9 | 51.2 | met |
| Supply current with div8 high at 2.0 GHz (project row) | at most 4.2 | 3.56 | mA | tt | 3.56 | 3.56 | met |
| Self-test bench on the model, cases gone wrong | 0 | 0 | | Icarus | 0 | 0 | met |
| Self-test outputs unknown after reset | 0 | 0 | | Icarus | 0 | 0 | met |
| Counter's clock period closed by the flow | at most 4 | 4 | ns | slow and fast | 4 | 4 | met |
| Derate on cells and nets in the flow | at least 5 | 5 | % | slow and fast | 5 | 5 | met |
| Worst setup slack of the routed counter | at least 0 | 0.413 | ns | slow and fast | 0.413 | 0.413 | met |
| Worst hold slack of the routed counter | at least 0 | 0.090 | ns | slow and fast | 0.090 | 0.090 | met |
| Routing, antenna and DRC violations of the routed counter | 0 | 0 | | | 0 | 0 | met |
| div2a alone between the buffer and div2b, 100 output cycles (analog configuration) | 100 | 100 | | every corner, 0.5 and 2.0 GHz, 200 mVpp and 1 Vpp | 100 | 100 | met |
| Correct division at 2.6 GHz (stretch) | 100 | 100 | | tt | 100 | 100 | met |
| Additive phase noise at 1 MHz, an estimate from .noise (stretch) | at most -135 | -133.2 | dBc/Hz | tt | -133.2 | -133.2 | missed |

The drawn div2a passes DRC in KLayout and Magic and matches its schematic in LVS. It covers 1608 um2 (38.1 by 42.3 um), and each of its four latch outputs carries 20.6 to 21.9 fF of wiring in its Magic extraction.

The planted faults are caught as follows. The replica amplifier's inputs exchanged fails the swing row. The replica load drawn at half its length fails the swing row, and it also fails the model's supply-current row, whose model_current bench reads 6.71 mA under it at ff_cold (4.12 to 6.71 mA over the corners), which shows that the fault moves a figure of the model. The rail's gate filter bypassed, with the follower's gate on vdd, lets 7.6 to 17.9 mVpp of the tone onto vddq and fails the rail row in all twelve cases. The select flip-flop's clock pair exchanged, which changes sel where q2 and q3 differ, leaves runts of 0.162 to 0.309 of 2/fin at the four corners and fails the mode-change pulse row. A cross-coupled drain wired to the wrong output fails LVS. The counter window one reference period short fails the self-test bench (11 cases go wrong).

Stretch rows gate nothing. The pending list (signoff/pending) holds the blocks still simulated as schematics, the divide-by-8 mode's supply-induced jitter, which is not measured yet, the aims of the architecture that are still missed (among them the supply-induced jitter's 0.15), CI's run time and the stretch phase-noise row.

### Divide-by-8 mode

div2c is a second instance of div2b, clocked by q2, and it runs in both modes. The select takes div8 into a CML latch that is transparent while q3 is low, followed by a master-slave flip-flop on q3, so the mux changes over just after q3 falls, while q2 and q3 are both low. Both modes draw nearly the same current (3.61 mA with div8 low and 3.56 mA with it high at tt, 2.0 GHz). The mode_change bench toggles div8 sixteen times at 2.0 GHz, in each direction at eight phases of q3.

| Corner | Shortest pulse over 2/fin | Settle (periods of 8/fin) | q2 to select (ps) | Model's current, divide-by-4 and divide-by-8 (mA) |
|---|---|---|---|---|
| tt | 0.868 | 1.98 | 245 | 3.60 and 3.55 |
| ss_hot | 0.867 | 2.03 | 296 | 3.46 and 3.40 |
| ss_cold | 0.888 | 2.12 | 255 | 3.42 and 3.37 |
| ff_cold | 0.859 | 2.07 | 204 | 3.69 and 3.63 |

The change-over from q2's falling crossing to the select's crossing stays at 296 ps or less, inside the 0.5 ns that the mode change allows at ss_hot. Two make targets outside CI cover the rest, and doc/datasheet.rst records their results: `make metastability` brings the select's first latch to balance at ss_hot, and `make startup-div8` starts the prescaler with div8 high at every corner.

### Model, self-test and flow

The real-number model (model/isspra_model.sv) fits its curve at each corner from block runs of the buffer and div2a and then bisects its highest frequency at 200 mVpp in Icarus. The model bench compares that with a bisection of the whole circuit in the same run. The model_current bench fits the model's supply current in each mode from runs of the whole circuit at 0.5 and 2.0 GHz.

| Corner | Whole circuit (GHz) | Model (GHz) | Error (%) | Model sensitivity at 2.0 GHz (mVpp) | Transistors, four mismatch samples (mVpp) |
|---|---|---|---|---|---|
| tt | 5.00 | 5.00 | 0.09 | 8.7 | 6 to 12 |
| ss_hot | 3.88 | 3.81 | 1.80 | 6.7 | 6 to 12 |
| ss_cold | 5.09 | 5.01 | 1.62 | 4.2 | 6 to 8 |
| ff_cold | 6.13 | 6.13 | 0.08 | 10.0 | 8 to 12 |

The self-test counter (rtl/isspra_selftest.sv) passed its self-checking bench on the model in Icarus (14 cases, among them 0.5, 0.75 and 1.0 GHz in each mode, a stopped prescaler, a divide-by-2 output, a free-running divider that would wrap a 12-bit counter, a reset in the middle of a window, and a change of div8 in the middle of a window, which must fail) and its reset test. flow/run.sh took it through OpenROAD-flow-scripts on sky130hd with a 4 ns clock on clk_div, at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate, and it was routed with no violation. The datasheet tells you how to use the counter.

### Supply-induced jitter

A team picks this prescaler over a CMOS divider for its low supply-induced jitter, so the supply_jitter bench measures it against a divide-by-4 of the PDK's sky130_fd_sc_hd flip-flops. Both run in one deck at 0.5 GHz in with div8 low, each on its own supply with the same 20 mVpp tone, and the amplitude of each output's time-interval error at the tone is fitted, with its second and third harmonics and a drift beside it. The standard cells come from the PDK's SPICE netlist, which has no junction areas, so the reference is not the characterised cell. The tones are 1, 10 and 50 MHz. The fastest lies well above 10 MHz because the model bench had found the former converter's delay moving about twice as far within 10 ns of a supply step as it does when static.

| Corner | Tone | Prescaler (ps) | Reference (ps) | Ratio | CML path (ps) | vbn (mVpp) | vddq (mVpp) |
|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 0.63 | 5.29 | 0.118 | 0.28 | 0.26 | 1.82 |
| tt | 10 MHz | 1.07 | 5.26 | 0.203 | 0.55 | 0.50 | 0.69 |
| tt | 50 MHz | 1.14 | 5.26 | 0.217 | 0.79 | 0.75 | 0.07 |
| ss_hot | 1 MHz | 1.23 | 9.68 | 0.127 | 0.88 | 0.60 | 1.75 |
| ss_hot | 10 MHz | 1.79 | 9.67 | 0.185 | 1.07 | 0.47 | 0.75 |
| ss_hot | 50 MHz | 1.40 | 9.65 | 0.145 | 1.25 | 0.82 | 0.30 |
| ss_cold | 1 MHz | 0.87 | 19.01 | 0.046 | 0.69 | 0.37 | 1.50 |
| ss_cold | 10 MHz | 0.43 | 19.04 | 0.023 | 0.90 | 0.41 | 0.51 |
| ss_cold | 50 MHz | 0.48 | 18.97 | 0.025 | 1.13 | 0.80 | 0.14 |
| ff_cold | 1 MHz | 0.38 | 2.73 | 0.140 | 0.19 | 0.19 | 1.92 |
| ff_cold | 10 MHz | 0.37 | 2.69 | 0.137 | 0.39 | 0.40 | 1.04 |
| ff_cold | 50 MHz | 0.67 | 2.78 | 0.243 | 0.61 | 0.68 | 0.72 |

The prescaler moves 0.023 to 0.243 times as much as the CMOS divider, against the 0.33 of the row, so the row is met at every corner and tone. The design aims at 0.15, which tt at 10 and 50 MHz (0.203 and 0.217), ss_hot at 10 MHz (0.185) and ff_cold at 50 MHz (0.243) miss, and the pending list says so. The CML path's share, read at the mux output where the converter takes it, is 0.19 to 1.25 ps and grows with the tone's frequency, because vbn's tone does. At ss_cold and ss_hot at 50 MHz it is larger than out's own tone, so there the converter's response to what remains of the supply on its input (its common mode and vddq) partly offsets it. That is a property of the corner and tone, not a margin. vddq carries 0.07 to 1.92 mVpp of the 20 mVpp tone, and the reference's own drift over the window stays at 0.28 ps or less.

Before the rail, the converter ran on vdd and its delay moved with it, and the ratio was 0.313 to 0.485 (sign-off run of 29c2bbb, with 1 and 10 MHz tones only). The rail, the converter on it and the attempts on the way are in doc/failures.rst.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential clock, 0.5 to 2.0 GHz, AC-coupled on chip |
| iref | input | reference current, 50 uA sunk from the pin, which carries Rref to vdd |
| div8 | input | static CMOS on vdd, high for divide-by-8, may change at any time |
| out | output | CMOS clock at fin/4, or fin/8 with div8 high, rated into 50 fF, swinging from vss to the converter's rail vddq (0.26 to 0.36 V under vdd) |

With no input, div2a free-runs and out is a clean clock from vss to vddq at 0.56 to 0.80 GHz, not a stopped or chattering output (doc/crossings.rst, and the idle bench on the present converter, 0.67 to 0.80 GHz at tt, ss_cold and ff_cold on 2026-12-21). Judge a self-test count against its expected value, not against zero.

## Use

You need the PDK under PDK_ROOT, ngspice, Magic, Icarus Verilog 13, OpenROAD-flow-scripts under FLOW_HOME and the `signoff` command, which this project uses for sign-off and does not contain. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off.

Run the divide bench at typical (2.0 GHz, 200 mVpp, div8 low), which prints the cycle count and the supply current:

    make sim

Draw div2a, run the unit tests, sign off both configurations over every corner and mismatch sample, and print the pending list:

    make test

`.ci/run` installs what the tests need and runs `make test`. These targets are not part of CI:

| Target | What it does |
|---|---|
| `make selftest` | the self-test counter's bench and reset test on the model, in Icarus |
| `make flow` | the counter through OpenROAD-flow-scripts on sky130hd into build/flow, with its figures |
| `make layout` | draws div2a into build/layout/isspra_div2a.gds |
| `make layout-png` | renews the layout picture from it |
| `make crossings` | each block's shortest bench at the crossings recorded in doc/crossings.rst |
| `make metastability` | the select's first latch brought to balance against q3 at ss_hot, with the time it takes to resolve and out's shortest pulse |
| `make startup-div8` | the start-up bench with div8 high at every corner |
| `make d2s-delay` | the converter's delay from the mux output's crossing to out, at every corner in both modes |
| `make datasheet-runs` | the datasheet's sweeps (sensitivity from 0.3 to 6 GHz at tt and ss_hot, supply current against frequency, the model at tt and ss_hot, the model's current and one mode change at tt) |
| `make datasheet` | the datasheet's plots and table of figures, from those sweeps and the last sign-off run in build/signoff (name that run with RUN="...") |

`make datasheet` makes a Python environment outside the checkout (/tmp/isspra-plotenv, or PLOT_ENV) and installs matplotlib into it from PyPI.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and isspra_top, which only wires them (div2c is a second instance of isspra_div2b) |
| benches/ | one ngspice deck per figure of the limits files, the model benches (benches/model.py, benches/model_current.py and their decks), the self-test benches (benches/selftest/) and the decks of the make targets outside CI |
| model/ | the real-number SystemVerilog model and the bench that bisects its highest frequency |
| rtl/ | the self-test counter |
| flow/ | the script, configuration and constraints that take the counter through OpenROAD-flow-scripts, and the reader of its reports |
| layout/ | the Magic script that draws div2a from the PDK's device generators, and the script that draws its picture |
| tests/ | unit tests of every measurement the project writes (stand-ins and report excerpts in tests/cases), and the planted faults in tests/faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings and of the converter-delay bench, run outside CI |
| doc/ | the datasheet with its plots and their generator, the design review, the crossings record and the log of design failures |

## Run time

The CPU time of a run is that of one run at tt with `signoff sim -j 1`, twelve such runs at once on the 8 cores after the sign-off run, and the devices are the MOSFET and whole instance counts of the run's flattened netlist (the extracted div2a has 92 MOSFET instances, 16 of them shorted dummies). The last column adds up the wall times of a bench's runs in the sign-off run above, in which both configurations shared the 8 cores, so up to 16 runs ran at once and a run took 1.2 to 2 times its CPU time (the analog configuration's runs, niced, longer still).

| Bench | Runs | CPU a run at tt | MOSFETs | All instances | All its runs in CI |
|---|---|---|---|---|---|
| divide | 34 | 109 s at 2.0 GHz, 197 s dividing by 8 | 187 | 547 | 89.8 min |
| sensitivity | 16 | 95 s, no mismatch | 185 | 544 | 28.5 min |
| duty | 32 | 72 s, no mismatch | 187 | 547 | 39.8 min |
| startup | 4 | 310 s | 187 | 549 | 22.7 min |
| swing | 4 | 221 s | 185 | 547 | 17.8 min |
| loop | 4 | 5 s | 185 | 546 | 0.2 min |
| noise | 1 | 105 s | 418 | 1131 | 1.7 min |
| supply_jitter | 8 | 272 s at 10 MHz, about twice that at 1 MHz | 247 | 619 | 60.5 min |
| mode_change | 4 | 298 s | 187 | 547 | 22.6 min |
| model | 4 | 605 s | 130, 136 and 186 in its three decks | 353, 341 and 545 | 43.4 min |
| model_current | 4 | 61 s | 188 | 549 | 4.2 min |
| selftest | 1 | 5 s | | | 0.1 min |
| flow | 1 | 346 s of wall time, OpenROAD on two cores | | | 5.8 min |
| stage (div2a alone, analog configuration) | 16 | 69 s | 129 | 351 | 223.3 min |

The whole of `.ci/run` on a clean clone of commit 71fdc49, package installs included, took 27 min 42 s of wall time on 8 cores (AMD EPYC) and 166 CPU-minutes (164.2 user and 1.6 system) on 2026-12-21, inside the 200 CPU-minutes of the architecture's budget and the 30-minute aim on this machine. The two runs before it, of 716623a and 054d914, which ended SIGNOFF FAIL on the swing and start-up rows (design failure log) but ran every bench, took 31 min 59 s and 192 CPU-minutes and 31 min 46 s and 191 CPU-minutes, so runs of nearly the same benches on this machine differ by about 15%. The same .ci/run has taken about twice as long on one 8-core machine as on another (architecture, Run time), so 2 cores would need about 80 to 170 minutes. The rail's row adds twelve runs of the rail bench of about 12 s each, the supply_jitter row four 50 MHz runs of about 130 s each (development runs at tt), and the rail fault twelve rail runs. The per-bench table above was measured before the quiet rail, in the sitting described below, and was not measured again.

Before the divide-by-8 path the tails of the buffer, div2b and the replica were merged into one unit finger with m copies each (54 fewer MOSFETs), the sensitivity bisection started on a narrow bracket, and the divide and sensitivity benches took a coarser step. In single runs before and after them, on a development machine that other jobs shared, they cut a divide run by 36 to 72%, a sensitivity run by 75 to 83% and a stage run by 42%, with every figure unchanged without mismatch (design failure log). The divide-by-8 path then added 44 MOSFETs to every whole-circuit bench, 16 divide and duty runs and the mode_change bench, so CI stays over its aim, and the pending list says so.
