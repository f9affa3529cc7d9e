# Isspra

Isspra is a clock prescaler for the PLL feedback path of a SKY130 microcontroller. It takes a differential 0.5 to 2.0 GHz VCO clock and returns a CMOS clock at a quarter of that rate, or an eighth while its div8 input is high, from a 1.62 to 1.98 V supply over -40 to 125 C. The clock path is resistive-load current-mode logic (CML): an input buffer, three master-slave divide-by-2 stages, a 2:1 mux that passes the second stage (div2b) or the third (div2c), and a self-biased complementary converter that compares the mux's two outputs and drives a CMOS inverter. A select block retimes div8 on div2c's output, so the mux changes over only while both of its inputs are low and out never carries a runt. A replica-bias loop sets the tail current of every CML stage so that each latch swings by the drop of a 50 uA reference current across a matched res_high_po resistor, which keeps the latch swing steady over process, supply and temperature. The first divide-by-2 stage (div2a), which sets the speed, is drawn in Magic and simulated from its extracted netlist.

```
 inp ─┐  ┌───────┐ ck1p/n ┌───────┐ ck2p/n ┌───────┐ q2p/n      ┌───────┐ qp/n ┌───────┐
 inn ─┴─►│ inbuf ├───────►│ div2a ├───────►│ div2b ├────┬──────►│  mux  ├─────►│  d2s  ├──► out  (CMOS, fin/4 or fin/8)
         └───────┘        └───────┘        └───────┘    │       └──▲──▲─┘      └───────┘
                                                        │    q3p/n │  │ selp/n
                                                        │  ┌───────┴┐ ┌┴───────┐
                                                        └─►│ div2c  ├►│ select │◄── div8  (CMOS)
                                                           └────────┘ └────────┘
 iref ──► bias (Rref, replica half-latch, two-stage Miller OTA) ──► vbn to every CML tail
```

![Layout of div2a](doc/isspra_div2a_layout.png)

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit 76fff29 on 2026-12-21 (both configurations of `make test`). Each bench simulates the whole circuit or the blocks it names with ngspice and the PDK's models, with div2a extracted from its layout (Magic, capacitance only) and the other blocks as schematics with junction areas and estimated wire loads. signoff calls such a run "schematic" because not every block is drawn. Where gives the corner, input and mismatch sample of the worst figure, and Least and Greatest span every corner and sample of the row. doc/datasheet.rst holds the same rows with their typical values, and the datasheet's plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divides by 4 at typical, 100 output cycles | 100 | 100 | | tt, 2.0 GHz, 200 mVpp | 100 | 100 | met |
| Correct division from 0.5 to 2.0 GHz, at 200 mVpp and 1 Vpp | 100 | 100 | | every corner | 100 | 100 | met |
| Input sensitivity at 2.0 GHz, with mismatch | at most 200 | 11.3 | mVpp | tt, sample 2 | 3.6 | 11.3 | met |
| Latch swing, single-ended I R, every latch | 300 to 500 | 470.9 | mV | ss_hot, div2a master | 335.9 | 470.9 | met |
| Duty cycle at 1.6 GHz into 50 fF, with mismatch | 45 to 55 | 52.2 | % | ff_cold, sample 6 | 50.1 | 52.2 | met |
| Supply current at 2.0 GHz into 50 fF | at most 4.2 | 2.90 | mA | tt | 2.90 | 2.90 | met |
| Replica-bias loop phase margin | at least 55 | 94.4 | deg | ss_hot | 94.4 | 99.2 | met |
| Start-up from a supply ramp | at most 2000 | 193 | ns | ss_hot | 122 | 193 | met |
| Highest divide frequency at 200 mVpp, model against transistors | at most 10 | 0.65 | % | ss_cold | 0.08 | 0.65 | met |
| Supply current of the model at 2.0 GHz, every corner (project row) | at most 4.2 | 3.36 | mA | ff_cold | 2.59 | 3.36 | met |
| Self-test bench on the model, cases gone wrong | 0 | 0 | | Icarus | 0 | 0 | met |
| Self-test outputs unknown after reset | 0 | 0 | | Icarus | 0 | 0 | met |
| Counter's clock period closed by the flow | at most 4 | 4 | ns | slow and fast | 4 | 4 | met |
| Derate on cells and nets in the flow | at least 5 | 5 | % | slow and fast | 5 | 5 | met |
| Worst setup slack of the routed counter | at least 0 | 0.413 | ns | slow and fast | 0.413 | 0.413 | met |
| Worst hold slack of the routed counter | at least 0 | 0.090 | ns | slow and fast | 0.090 | 0.090 | met |
| Routing, antenna and DRC violations of the routed counter | 0 | 0 | | | 0 | 0 | met |
| div2a alone between the buffer and div2b, 100 output cycles (analog configuration) | 100 | 100 | | every corner, 0.5 and 2.0 GHz, 200 mVpp and 1 Vpp | 100 | 100 | met |
| Supply-induced jitter over the CMOS reference (project row) | at most 0.33 | 0.459 | | ss_hot, 10 MHz tone | 0.290 | 0.459 | missed, pending |
| Correct division at 2.6 GHz (stretch) | 100 | 100 | | tt | 100 | 100 | met |
| Additive phase noise at 1 MHz, an estimate from .noise (stretch) | at most -135 | -133.3 | dBc/Hz | tt | -133.3 | -133.3 | missed |

The drawn div2a passes DRC in KLayout and Magic and matches its schematic in LVS. It covers 1608 um2 (38.1 by 42.3 um), and each of its four latch outputs carries 20.6 to 21.9 fF of wiring in its Magic extraction.

The planted faults are caught as follows. The replica amplifier's inputs exchanged fails the swing row. The replica load drawn at half its length fails the swing row. A cross-coupled drain wired to the wrong output fails LVS. The counter window one reference period short fails the self-test bench (9 cases go wrong). The replica fault has a second entry on the model's supply current, which shows that the fault moves a figure of the model. There the model's current at 2.0 GHz rises from 2.91 to 4.10 mA at tt and from 3.36 to 5.20 mA at ff_cold, over the 4.2 mA limit. But at ss_hot and ss_cold the faulty bias stops div2a from dividing at 1.0 GHz at any clock swing up to 1.2 V, the model bench can't fit its curve and exits with an error, and signoff does not count that entry as caught. It stays on the pending list as a listed miss.

Stretch rows gate nothing. The pending list (signoff/pending) holds the supply_jitter row, the fault entry above, the blocks still simulated as schematics, the budgets of the architecture that are still missed, the stretch phase-noise row and the divide-by-8 path of later work.

### Model, self-test and flow

The real-number model (model/isspra_model.sv) fits its parameters at each corner from block runs of the buffer and div2a and then bisects its highest frequency at 200 mVpp in Icarus. The model bench compares that with a bisection of the whole circuit in the same run.

| Corner | Whole circuit (GHz) | Model (GHz) | Error (%) | Model sensitivity at 2.0 GHz (mVpp) | Transistors, four mismatch samples (mVpp) | Model current at 2.0 GHz (mA) |
|---|---|---|---|---|---|---|
| tt | 5.00 | 4.99 | 0.10 | 8.5 | 8.2 to 11.3 | 2.91 |
| ss_hot | 3.88 | 3.85 | 0.64 | 7.0 | 6.7 to 8.2 | 2.69 |
| ss_cold | 5.05 | 5.01 | 0.65 | 4.3 | 3.6 to 5.1 | 2.59 |
| ff_cold | 6.13 | 6.13 | 0.08 | 10.1 | 9.8 to 11.3 | 3.36 |

The self-test counter (rtl/isspra_selftest.sv) passed its self-checking bench on the model in Icarus (11 cases, among them 0.5, 0.75 and 1.0 GHz, a stopped prescaler, a divide-by-2 output, a free-running divider that would wrap a 12-bit counter, and a reset in the middle of a window) and its reset test. flow/run.sh took it through OpenROAD-flow-scripts on sky130hd with a 4 ns clock on clk_div, at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate, and it was routed with no violation. The datasheet tells you how to use the counter.

### Supply-induced jitter

A team picks this prescaler over a CMOS divider for its low supply-induced jitter, so the supply_jitter bench measures it against a divide-by-4 of the PDK's sky130_fd_sc_hd flip-flops. Both run in one deck at 0.5 GHz in, each on its own supply with the same 20 mVpp tone, and the output's time-interval error at the tone is fitted. The standard cells come from the PDK's SPICE netlist, which has no junction areas, so the reference is not the characterised cell.

| Corner | Tone | Prescaler (ps) | Reference (ps) | Ratio | CML path (ps) | vbn (mVpp) |
|---|---|---|---|---|---|---|
| tt | 1 MHz | 1.73 | 5.31 | 0.326 | 0.21 | 0.26 |
| tt | 10 MHz | 2.22 | 5.59 | 0.397 | 0.14 | 0.50 |
| ss_hot | 1 MHz | 3.95 | 9.69 | 0.408 | 0.33 | 0.60 |
| ss_hot | 10 MHz | 4.44 | 9.67 | 0.459 | 0.51 | 0.47 |
| ss_cold | 1 MHz | 7.29 | 17.27 | 0.422 | 0.28 | 0.37 |
| ss_cold | 10 MHz | 6.96 | 16.67 | 0.417 | 0.43 | 0.40 |
| ff_cold | 1 MHz | 0.74 | 2.55 | 0.290 | 0.02 | 0.19 |
| ff_cold | 10 MHz | 1.23 | 2.74 | 0.450 | 0.23 | 0.39 |

The prescaler moves 0.29 to 0.46 times as much as the CMOS divider, against the 0.33 that the design aims at, so the row is pending. The CML path's share (the TIE of div2b's crossing) is 0.02 to 0.51 ps, and nearly all of the rest is the converter's delay, which moves about 0.18 ps/mV. The attempts on the converter are in doc/failures.rst.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential clock, 0.5 to 2.0 GHz, AC-coupled on chip |
| iref | input | reference current, 50 uA sunk from the pin, which carries Rref to vdd |
| div8 | input | static CMOS on vdd, high for divide-by-8, may change at any time |
| out | output | CMOS clock at fin/4, or fin/8 with div8 high, rated into 50 fF |

With no input, div2a free-runs and out is a clean rail-to-rail clock at 0.56 to 0.80 GHz, not a stopped or chattering output (doc/crossings.rst). Judge a self-test count against its expected value, not against zero.

## Use

You need the PDK under PDK_ROOT, ngspice, Magic, Icarus Verilog 13, OpenROAD-flow-scripts under FLOW_HOME and the `signoff` command, which this project uses for sign-off and does not contain. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off.

Run the divide bench at typical (2.0 GHz, 200 mVpp), which prints the cycle count and the supply current:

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
| `make datasheet-runs` | the datasheet's sweeps (sensitivity from 0.3 to 6 GHz at tt and ss_hot, supply current against frequency, the model at tt and ss_hot) |
| `make datasheet` | the datasheet's plots and table of figures, from those sweeps and the last sign-off run in build/signoff (name that run with RUN="...") |

`make datasheet` makes a Python environment outside the checkout (/tmp/isspra-plotenv, or PLOT_ENV) and installs matplotlib into it from PyPI.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and isspra_top, which only wires them |
| benches/ | one ngspice deck per figure of the limits files, the model bench (benches/model.py and its decks) and the self-test benches (benches/selftest/) |
| model/ | the real-number SystemVerilog model and the bench that bisects its highest frequency |
| rtl/ | the self-test counter |
| flow/ | the script, configuration and constraints that take the counter through OpenROAD-flow-scripts, and the reader of its reports |
| layout/ | the Magic script that draws div2a from the PDK's device generators, and the script that draws its picture |
| tests/ | unit tests of every measurement the project writes (stand-ins and report excerpts in tests/cases), and the planted faults in tests/faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | the datasheet with its plots and their generator, the design review, the crossings record and the log of design failures |

## Run time

Each figure is the wall time of one run in the sign-off run above, while eight runs shared the eight cores, so it is close to the run's CPU time. The estimate is the architecture's figure for one run. The flow runs OpenROAD on two cores.

| Bench | Runs | Estimate a run | tt | ss_hot | ss_cold | ff_cold | All runs |
|---|---|---|---|---|---|---|---|
| divide | 26 | 72 s | 92 to 102 s | 73 to 95 s | 64 to 85 s | 61 to 67 s | 35.2 min |
| sensitivity | 16 | 90 s | 144 to 149 s | 132 to 155 s | 164 to 168 s | 155 to 163 s | 40.9 min |
| duty | 24 | 18 s | 20 to 25 s | 17 to 19 s | 19 s | 19 to 21 s | 7.9 min |
| startup | 4 | 240 s | 104 s | 96 s | 112 s | 97 s | 6.8 min |
| swing | 4 | 60 s | 84 s | 75 s | 77 s | 76 s | 5.2 min |
| loop | 4 | 6 s | 1 s | 1 s | 1 s | 1 s | 0.1 min |
| noise | 1 | 12 s | 39 s | | | | 0.7 min |
| supply_jitter | 8 | 120 s | 125 to 241 s | 111 to 234 s | 114 to 226 s | 120 to 228 s | 23.3 min |
| model | 4 | 240 s | 321 s | 312 s | 333 s | 350 s | 21.9 min |
| selftest | 1 | | 1 s | | | | 0.0 min |
| flow | 1 | 300 s | 201 s | | | | 3.4 min |
| stage (div2a alone) | 16 | 30 s | | | | | 12.8 min (42 to 54 s a run) |
| Total | 109 | | | | | | 158.2 min |

supply_jitter takes twice as long at 1 MHz as at 10 MHz, because its window spans a whole tone period. The planted faults took 727 s of wall time on top: the swing bench at every corner twice, the model bench at every corner, and the self-test bench. The whole of `.ci/run` on a clean clone, package installs included, took 34 min 43 s of wall time on 8 cores on 2026-12-21, over the 30-minute aim, and 189 CPU minutes. On a 2-core machine the same work would take about 95 minutes. A second run of `.ci/run` on a clean clone of commit 8f890ca, after the self-test benches were tidied, gave the same figures in 36 min 12 s.
