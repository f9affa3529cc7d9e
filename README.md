# Isspra

Isspra is a clock prescaler for the PLL feedback path of a SKY130 microcontroller. It takes a differential 0.5 to 2.0 GHz VCO clock and returns a CMOS clock at a quarter of that rate, or an eighth while its div8 input is high, from a 1.62 to 1.98 V supply over -40 to 125 C. The clock path is resistive-load current-mode logic (CML): an input buffer, three master-slave divide-by-2 stages, a 2:1 mux that passes the second stage (div2b) or the third (div2c), and a converter that compares the mux's two outputs in a differential pair and squares the result into a CMOS clock. The converter runs from its own quiet rail, vddq, which a native nfet follower makes from vdd with its gate behind a 3 us low-pass filter, so a tone on vdd moves the converter's delay little, and its pair rejects the common mode that the CML stages hand it from vdd. A select block retimes div8 on div2c's output, so the mux changes over only while both of its inputs are low and out never carries a runt. A replica-bias loop sets the tail current of every CML stage so that each latch swings by the drop of a 50 uA reference current across a matched res_high_po resistor, which keeps the latch swing steady over process, supply and temperature. The first divide-by-2 stage (div2a), which sets the speed, is drawn in Magic and simulated from its extracted netlist, with the parallel fingers of each device merged into one instance.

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

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit 8394f75 on 2026-12-22 (both configurations of `make test`, both SIGNOFF PASS). Each bench simulates the whole circuit or the blocks it names with ngspice and the PDK's models, with div2a extracted from its layout (Magic, capacitance only, its parallel fingers merged by layout/merge_fingers.py) and the other blocks, the rail among them, as schematics with junction areas and estimated wire loads. signoff calls such a run "schematic" because not every block is drawn. Where gives the corner, input and mismatch sample of the worst figure, and Least and Greatest span every corner and sample of the row. doc/datasheet.rst holds the same rows with their typical values, and the datasheet's plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divides by 4 at typical, 100 output cycles | 100 | 100 | | tt, 2.0 GHz, 200 mVpp | 100 | 100 | met |
| Correct division from 0.5 to 2.0 GHz, at 200 mVpp and 1 Vpp | 100 | 100 | | every corner | 100 | 100 | met |
| Divides by 8 at typical with div8 high, 100 output cycles | 100 | 100 | | tt, 2.0 GHz, 200 mVpp | 100 | 100 | met |
| Correct division by 8 from 0.5 to 2.0 GHz, at 200 mVpp | 100 | 100 | | every corner | 100 | 100 | met |
| Input sensitivity at 2.0 GHz, with mismatch | at most 200 | 14 | mVpp | ss_cold, sample 1 | 4 | 14 | met |
| Latch swing, single-ended I R, every latch | 300 to 500 | 470.88 | mV | ss_hot | 335.05 | 470.88 | met |
| Duty cycle at 1.6 GHz into 50 fF, with mismatch | 45 to 55 | 51.9 | % | ff_cold, sample 5 | 48.7 | 51.9 | met |
| Supply current at 2.0 GHz into 50 fF | at most 4.2 | 3.61 | mA | tt | 3.61 | 3.61 | met |
| Replica-bias loop phase margin | at least 55 | 91.8 | deg | ss_hot | 91.8 | 96.4 | met |
| Start-up from a 1 us supply ramp, every node discharged, the later of the swing and vddq | at most 2000 | 223 | ns | ss_cold | 119 | 223 | met |
| Start-up after a power-down: a 1 us ramp, 2 us on, 10 ns down, 2 or 4 us off and the same 1 us ramp back, timed from the return, the later of the swing and vddq (project row) | at most 2000 | 227 | ns | ss_hot, 2 us off | 119 | 227 | met |
| Highest divide frequency at 200 mVpp, model against transistors | at most 10 | 1.60 | % | ss_hot | 0.13 | 1.60 | met |
| Supply-induced jitter over the CMOS reference, 1, 10 and 50 MHz tones (project row) | at most 0.33 | 0.253 | | tt, 50 MHz tone | 0.029 | 0.253 | met |
| vddq's tone under a 20 mVpp supply tone, 1, 10 and 50 MHz (project row) | at most 3 | 1.91 | mVpp | ff_cold, 1 MHz tone | 0.28 | 1.91 | met |
| Supply current of the model at 2.0 GHz, the larger mode, every corner (project row) | at most 4.2 | 3.69 | mA | ff_cold | 3.42 | 3.69 | met |
| Alternation of out's periods dividing by 4, 2.0 GHz, 200 mVpp (project row) | at most 0.3 | 0.236 | ps | ss_cold | 0.022 | 0.236 | met |
| Shortest pulse of out over 2/fin while div8 changes, 2.0 GHz (project row) | at least 0.75 | 0.851 | | ss_hot | 0.851 | 0.885 | met |
| Divide-by-8 periods from a change of div8 to the new ratio, 2.0 GHz (project row) | at most 3 | 2.07 | | ff_cold | 1.99 | 2.07 | met |
| Duty cycle with div8 high at 1.6 GHz, with mismatch (project row) | 45 to 55 | 50.9 | % | ff_cold, sample 2 | 49.8 | 50.9 | met |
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
| Additive phase noise at 1 MHz, an estimate from .noise (stretch) | at most -135 | -133.1 | dBc/Hz | tt | -133.1 | -133.1 | missed |

The drawn div2a passes DRC in KLayout and Magic and matches its schematic in LVS. It covers 1608 um2 (38.1 by 42.3 um), and each of its four latch outputs carries 20.6 to 21.9 fF of wiring in its Magic extraction.

The planted faults are caught as follows. The replica amplifier's inputs exchanged fails the swing row. The replica load drawn at half its length fails the swing row, and it also fails the model's supply-current row, whose model_current bench reads 6.72 mA under it at ff_cold (4.11 to 6.72 mA over the corners), which shows that the fault moves a figure of the model. The rail's gate filter bypassed, with the follower's gate on vdd, lets 7.6 to 17.9 mVpp of the tone onto vddq and fails the rail row in all twelve cases. The select flip-flop's clock pair exchanged, which changes sel where q2 and q3 differ, leaves runts of 0.190 to 0.360 of 2/fin at the four corners and fails the mode-change pulse row. A cross-coupled drain wired to the wrong output fails LVS. The counter window one reference period short fails the self-test bench (11 cases go wrong).

Stretch rows gate nothing. The pending list (signoff/pending) holds the blocks still simulated as schematics, the divide-by-8 mode's supply-induced jitter, which a make target outside CI measures, the aims of the architecture that are still missed (among them the supply-induced jitter's 0.15), a start from a 20 us supply ramp, whose vddq settles microseconds past the start-up row's 2000 ns, and the stretch phase-noise row.

### Divide-by-8 mode

div2c is a second instance of div2b, clocked by q2, and it runs in both modes. The select takes div8 into a CML latch that is transparent while q3 is low, followed by a master-slave flip-flop on q3, so the mux changes over just after q3 falls, while q2 and q3 are both low. Both modes draw nearly the same current (3.61 mA with div8 low and 3.56 mA with it high at tt, 2.0 GHz). The mode_change bench toggles div8 sixteen times at 2.0 GHz, in each direction at eight phases of q3.

| Corner | Shortest pulse over 2/fin | Settle (periods of 8/fin) | q2 to select (ps) | Model's current, divide-by-4 and divide-by-8 (mA) |
|---|---|---|---|---|
| tt | 0.854 | 1.99 | 259 | 3.60 and 3.55 |
| ss_hot | 0.851 | 2.04 | 315 | 3.46 and 3.40 |
| ss_cold | 0.885 | 2.00 | 267 | 3.42 and 3.37 |
| ff_cold | 0.852 | 2.07 | 216 | 3.69 and 3.63 |

The change-over from q2's falling crossing to the select's crossing stays at 315 ps or less, inside the 0.5 ns that the mode change allows at ss_hot. Two make targets outside CI cover the rest, and doc/datasheet.rst records their results: `make metastability` brings the select's first latch to balance at ss_hot, and `make startup-div8` starts the prescaler with div8 high at every corner. Neither was run again after the mux changed.

While div8 is low, div2c keeps toggling, and its q3 would reach out through the mux's deselected input pair. Successive output periods then alternated by 2.2 ps at tt and 5.1 ps at ss_hot at 2.0 GHz (divide bench on 9ecb726 with the alternation measure added, development runs of 2026-12-21, schematic with div2a extracted), which a PLL's phase detector sees as a spur at half its reference frequency. The mux now isolates the deselected pair. An LVT pfet on the low select holds that pair's common source up near vdd, so the device with the high gate no longer conducts from the loads, and each device of input b has a twin of the same size on the same q3 line, with its drain on the opposite output and its source on vdd, so each q3 edge kicks both outputs alike. The other way out, stopping div2c while div8 is low, would save its 0.35 mA, but it needs an enable held by div8 and three states of the select, a rest current that holds q3 at a clear low and a full first q3 period after each start. Each of those is a new hazard in a change-over that the pulse row and the 0.5 ns window already hold closely, and the supply current does not need the saving. The hold pfets load the select's outputs, which made the change-over 14 to 19 ps slower and the shortest pulse about 0.016 of 2/fin shorter (mode_change at tt before and after in development runs of the same day, and at ss_hot against the sign-off run of 71fdc49). The divide bench prints alternation_ps, the magnitude of the difference between the mean odd and the mean even output period over its 100 cycles, and a project row holds it to 0.3 ps at every corner at 2.0 GHz: it reads 0.022 ps at tt, 0.141 ps at ss_hot, 0.236 ps at ss_cold and 0.167 ps at ff_cold. With div8 high the periods agree within 0.008 ps (`make alternation-div8` of 2026-12-21 on 1ac81a1, whose circuit is the one signed off, schematic with div2a extracted). Three attempts led to this mux, and doc/failures.rst describes them.

### Model, self-test and flow

The real-number model (model/isspra_model.sv) fits its curve at each corner from block runs of the buffer and div2a and then bisects its highest frequency at 200 mVpp in Icarus. The model bench compares that with a bisection of the whole circuit in the same run, which starts between 8% under and 6% over the model's figure and widens to 2 to 8 GHz only when that bracket does not hold the limit. The model_current bench fits the model's supply current in each mode from runs of the whole circuit at 0.5 and 2.0 GHz.

| Corner | Whole circuit (GHz) | Model (GHz) | Error (%) | Model sensitivity at 2.0 GHz (mVpp) | Transistors, four mismatch samples (mVpp) |
|---|---|---|---|---|---|
| tt | 4.99 | 5.00 | 0.13 | 8.7 | 4 to 12 |
| ss_hot | 3.87 | 3.81 | 1.60 | 6.8 | 4 to 8 |
| ss_cold | 5.08 | 5.04 | 0.74 | 4.2 | 6 to 14 |
| ff_cold | 6.13 | 6.13 | 0.13 | 10.0 | 4 to 12 |

The self-test counter (rtl/isspra_selftest.sv) passed its self-checking bench on the model in Icarus (14 cases, among them 0.5, 0.75 and 1.0 GHz in each mode, a stopped prescaler, a divide-by-2 output, a free-running divider that would wrap a 12-bit counter, a reset in the middle of a window, and a change of div8 in the middle of a window, which must fail) and its reset test. flow/run.sh took it through OpenROAD-flow-scripts on sky130hd with a 4 ns clock on clk_div, at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate, and it was routed with no violation. The datasheet tells you how to use the counter.

### Supply-induced jitter

A team picks this prescaler over a CMOS divider for its low supply-induced jitter, so the supply_jitter bench measures it against a divide-by-4 of the PDK's sky130_fd_sc_hd flip-flops. Both run in one deck at 0.5 GHz in with div8 low, each on its own supply with the same 20 mVpp tone, and the amplitude of each output's time-interval error at the tone is fitted, with its second and third harmonics and a drift beside it. The standard cells come from the PDK's SPICE netlist, which has no junction areas, so the reference is not the characterised cell. The tones are 1, 10 and 50 MHz. The fastest lies well above 10 MHz because the model bench had found the former converter's delay moving about twice as far within 10 ns of a supply step as it does when static.

| Corner | Tone | Prescaler (ps) | Reference (ps) | Ratio | CML path (ps) | vbn (mVpp) | vddq (mVpp) |
|---|---|---|---|---|---|---|---|
| tt | 1 MHz | 0.66 | 5.24 | 0.125 | 0.28 | 0.26 | 1.81 |
| tt | 10 MHz | 1.15 | 5.21 | 0.220 | 0.57 | 0.50 | 0.70 |
| tt | 50 MHz | 1.27 | 5.01 | 0.253 | 0.80 | 0.75 | 0.07 |
| ss_hot | 1 MHz | 1.00 | 9.68 | 0.103 | 0.86 | 0.60 | 1.75 |
| ss_hot | 10 MHz | 1.58 | 9.67 | 0.163 | 1.07 | 0.47 | 0.75 |
| ss_hot | 50 MHz | 1.27 | 9.65 | 0.132 | 1.24 | 0.82 | 0.30 |
| ss_cold | 1 MHz | 1.10 | 19.01 | 0.058 | 0.70 | 0.37 | 1.50 |
| ss_cold | 10 MHz | 0.56 | 19.04 | 0.029 | 0.89 | 0.41 | 0.51 |
| ss_cold | 50 MHz | 0.56 | 18.97 | 0.030 | 1.12 | 0.80 | 0.14 |
| ff_cold | 1 MHz | 0.33 | 2.90 | 0.115 | 0.16 | 0.19 | 1.92 |
| ff_cold | 10 MHz | 0.28 | 2.86 | 0.097 | 0.37 | 0.40 | 1.04 |
| ff_cold | 50 MHz | 0.50 | 2.99 | 0.167 | 0.60 | 0.68 | 0.72 |

The prescaler moves 0.029 to 0.253 times as much as the CMOS divider, against the 0.33 of the row, so the row is met at every corner and tone. The design aims at 0.15, which tt at 10 and 50 MHz (0.220 and 0.253), ss_hot at 10 MHz (0.163) and ff_cold at 50 MHz (0.167) miss, and the pending list says so. The CML path's share, read at the mux output where the converter takes it, is 0.16 to 1.24 ps and grows with the tone's frequency, because vbn's tone does. At ss_cold and ff_cold at 10 and 50 MHz it is larger than out's own tone, so there the converter's response to what remains of the supply on its input (its common mode and vddq) partly offsets it. That is a property of the corner and tone, not a margin. vddq carries 0.07 to 1.92 mVpp of the 20 mVpp tone, and the reference's own drift over the window stays at 0.53 ps or less. Against the sign-off run of 71fdc49, before the mux isolated its deselected pair and div2a's fingers were merged, the ratio moved by -0.076 to +0.036. The reference's own tone, whose circuit did not change, moved by up to 7.5% between the two runs, so part of each move is the fit's sensitivity to the simulator's time steps, and the two runs do not separate the mux's share from it.

Each run applies one tone. The three tones applied together in one run cost 0.63 of the three runs, but at ff_cold the prescaler's figures moved by 10 to 32% and at ss_cold the reference's by 7.5%, because neither is linear enough for the tones to superpose, so the row keeps a run for each tone (doc/failures.rst). The bench still applies the three together when ftone is 0.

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

Draw and extract div2a, run the unit tests, sign off both configurations over every corner and mismatch sample, and print the pending list:

    make test

`.ci/run` installs what the tests need and runs `make test`. These targets are not part of CI:

| Target | What it does |
|---|---|
| `make selftest` | the self-test counter's bench and reset test on the model, in Icarus |
| `make flow` | the counter through OpenROAD-flow-scripts on sky130hd into build/flow, with its figures |
| `make layout` | draws div2a into build/layout/isspra_div2a.gds |
| `make extraction` | extracts it with signoff and merges its parallel fingers into build/extracted/isspra_div2a.merged.spice, the netlist that every bench simulates |
| `make layout-png` | renews the layout picture from it |
| `make crossings` | each block's shortest bench at the crossings recorded in doc/crossings.rst |
| `make metastability` | the select's first latch brought to balance against q3 at ss_hot, with the time it takes to resolve and out's shortest pulse |
| `make startup-div8` | the start-up bench with div8 high at every corner |
| `make d2s-delay` | the converter's delay from the mux output's crossing to out, at every corner in both modes |
| `make alternation-div8` | the alternation of out's periods with div8 high at every corner, at the divide bench's finer step |
| `make supply-jitter-divide8` | the supply_jitter bench with div8 high against a divide-by-8 of the same flip-flops, at every corner and tone |
| `make datasheet-runs` | the datasheet's sweeps (sensitivity from 0.3 to 6 GHz at tt and ss_hot, supply current against frequency, the model at tt and ss_hot, the model's current and one mode change at tt) |
| `make datasheet` | the datasheet's plots and table of figures, from those sweeps and the last sign-off run in build/signoff (name that run with RUN="...") |
| `make datasheet-table` | the datasheet's table of figures alone, from the last sign-off run in build/signoff (name that run with RUN="...") |

`make datasheet` makes a Python environment outside the checkout (/tmp/isspra-plotenv, or PLOT_ENV) and installs matplotlib into it from PyPI.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and isspra_top, which only wires them (div2c is a second instance of isspra_div2b) |
| benches/ | one ngspice deck per figure of the limits files, the model benches (benches/model.py, benches/model_current.py and their decks), the self-test benches (benches/selftest/) and the decks of the make targets outside CI |
| model/ | the real-number SystemVerilog model and the bench that bisects its highest frequency |
| rtl/ | the self-test counter |
| flow/ | the script, configuration and constraints that take the counter through OpenROAD-flow-scripts, and the reader of its reports |
| layout/ | the Magic script that draws div2a from the PDK's device generators, the script that draws its picture, and the filter that merges the parallel fingers of its extraction |
| tests/ | unit tests of every measurement the project writes (stand-ins and report excerpts in tests/cases), and the planted faults in tests/faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings and of the converter-delay bench, run outside CI |
| doc/ | the datasheet with its plots and their generator, the design review, the crossings record and the log of design failures |

## Run time

CI's budget is 200 CPU-minutes for the whole of `.ci/run` on a clean clone, user and system time with children, because a CI machine may have only 2 cores and a run over 120 minutes fails. Machines differ by about 2x, so the cut is also held as a ratio on one machine. Each bench was run at tt on 9ecb726 (before the cut) and on 0664aee (after it) in one sitting on 2026-12-21: every run that CI makes at tt, one `signoff sim -j 1` each, four at a time for each commit, eight at once on this 8-core AMD EPYC. A bench's CPU a run is the mean over its runs at tt, and its total in CI multiplies that by its runs in CI, fault reruns included.

| Bench | Runs in CI | CPU a run at tt, 9ecb726 (s) | CPU a run at tt, 0664aee (s) | Total, 9ecb726 (CPU-min) | Total, 0664aee (CPU-min) | Ratio |
|---|---|---|---|---|---|---|
| divide, dividing by 4 | 26 | 42.0 | 29.0 | 18.2 | 12.6 | 0.69 |
| divide, dividing by 8 | 8 | 79.1 | 30.6 | 10.6 | 4.1 | 0.39 |
| duty, dividing by 4 | 24 | 23.1 | 15.7 | 9.2 | 6.3 | 0.68 |
| duty, dividing by 8 | 8 | 30.2 | 18.7 | 4.0 | 2.5 | 0.62 |
| sensitivity | 16 | 34.3 | 12.7 | 9.1 | 3.4 | 0.37 |
| startup | 4 | 111.2 | 72.6 | 7.4 | 4.8 | 0.65 |
| swing (with the two bias faults) | 12 | 86.9 | 18.1 | 17.4 | 3.6 | 0.21 |
| loop | 4 | 2.6 | 2.3 | 0.2 | 0.1 | 0.90 |
| noise | 1 | 33.5 | 17.1 | 0.6 | 0.3 | 0.50 |
| rail (with its fault) | 24 | 10.0 | 10.0 | 4.0 | 4.0 | 1.00 |
| supply_jitter | 12 | 110.4 | 102.2 | 22.1 | 20.4 | 0.93 |
| mode_change (with the select fault) | 8 | 116.3 | 19.6 | 15.5 | 2.6 | 0.17 |
| model | 4 | 242.8 | 121.1 | 16.2 | 8.1 | 0.50 |
| model_current (with the replica fault) | 8 | 27.0 | 18.9 | 3.6 | 2.5 | 0.70 |
| stage (div2a alone, analog configuration) | 16 | 24.4 | 4.7 | 6.5 | 1.3 | 0.19 |
| All of the above | 209 | | | 144.6 | 76.6 | 0.53 |

The runs in CI count the fault reruns: eight swing runs for the two bias faults, four mode_change runs for the select fault, four model_current runs for the replica fault and twelve rail runs for the rail fault. The self-test bench, the flow and the unit tests are not in the table. They did not change, apart from new unit tests, and CI's whole time below includes them.

The whole of `.ci/run` on a clean clone of commit 6a3496f, package installs included, took 12 min 24 s of wall time on 8 cores (AMD EPYC) and 67.8 CPU-minutes (66.5 user and 1.3 system) on 2026-12-21, against 27 min 42 s and 166 CPU-minutes for the clean-clone run of 71fdc49 on the same machine type. That is 34% of the 200 CPU-minute budget. On 2 cores it would take about 34 minutes at this machine's speed, or about 68 minutes on a machine half as fast, inside CI's 120. It is 0.41 of the run before, but the two runs were made in different sittings. A second clean-clone run, of b3d9559, whose changes after 6a3496f are comments and documents, gave the same figures in 13 min 35 s and 77.6 CPU-minutes, so runs of the same commit on this machine differ by about 15%. The per-bench ratio above, 0.53, is the one measured in a single sitting. The clean-clone run of 0664aee took 13 min 16 s and 73.1 CPU-minutes and ended SIGNOFF FAIL on the mode-change settle row (design failure log). 6a3496f mends that by starting each of the bench's edge searches one step cap after the last edge, which adds no simulation, and the per-bench times were not measured again after it. The MOSFET count of a whole-circuit run fell from 194 to 127: the merge took 71 instances out of div2a, and the mux gained four devices.

The power-down row adds eight start-up runs, each of which simulates the first start, the 2 us on and the time off before the timed return. At tt a run took 262 CPU-seconds after 2 us off and 343 after 4 us off, against 112 for the start from a discharged circuit (`signoff sim -j 1` on the circuit of 8394f75, one run at a time, on an 8-core Intel Xeon at 2.0 GHz on 2026-12-22, schematic with div2a extracted), so the row costs about 40 CPU-minutes over the four corners on that machine. The whole of `.ci/run` on a clean clone of commit 8394f75, package installs included, took 28 min 9 s of wall time on that machine and 171.7 CPU-minutes (169.8 user and 1.9 system) on 2026-12-22, 86% of the 200 CPU-minute budget. A second clean-clone run, of e6be56c, whose circuit is the same and whose sign-off tables agree with it to the printed digit, took 33 min 51 s and 205.5 CPU-minutes (203.2 user and 2.2 system) on the same machine later that day, over the budget, so ci-time is on the pending list. The start-up deck of each commit, run side by side at tt, took 114.8 and 114.5 CPU-seconds, so the spread is the machine's. That machine ran the start-up bench from a discharged circuit 1.54 times slower than the AMD EPYC above (112 against 72.6 CPU-seconds at tt), so its figure is not comparable with the AMD runs. On 2 cores it would take about 86 to 103 minutes at that machine's speed, inside CI's 120 with little margin.

The cut comes from these changes, each measured at tt before and after in development runs of 2026-12-21 with `signoff sim -j 1`, on the schematic with div2a extracted, while other runs shared the machine (design failure log, Run-time cut and the divide-by-4 pattern):

| Change | Bench | Figures before and after | CPU at tt |
|---|---|---|---|
| div2a simulated from Magic's extraction with its parallel fingers merged into one instance with m and mult at the count (layout/merge_fingers.py, make extraction), every capacitance kept: 92 MOSFET instances become 21, and a whole-circuit run 194 become 123 | stage at tt and ss_hot, model, divide | every stage figure the same at both corners; fmax 5.0 and 3.875 GHz at tt and ss_hot, the same bisection points; divide 100 cycles and 3.60715 mA both times; LVS matches as before | stage 185 to 91 s for eight runs, model 258 to 156 s, divide 109 to 67 s |
| step cap at a twentieth of an input period in place of a hundredth | swing | swing_mv within 0.24 mV, 393.2 to 398.8 mV at tt | 90 to 34 s |
| the same | mode_change | shortest pulse 0.8685 to 0.8704 of 2/fin, change-over 244.6 to 245.5 ps | 120 to 29 s |
| step cap at a twentieth in place of a fiftieth | sensitivity | 6 and 12 mVpp, the same; clk_mvpp 0.6 to 0.7% lower | 72 to 35 s for two samples |
| the same in place of a hundredth | stage | 100 cycles, first edge within 30 ps | 112 to 29 s for four runs |
| step cap at a twentieth in place of a fiftieth with div8 high (kept at a fiftieth dividing by 4, where alternation_ps needs it) | divide | 100 cycles, idd within 0.02% | 83 to 44 s at 2.0 GHz |
| the whole circuit's fmax bisected from 8% under to 6% over the model's figure first, from 2 to 8 GHz only if that does not hold it | model | fmax 5.0 to 4.989 GHz at tt and 3.875 to 3.867 GHz at ss_hot, within the bisection's 50 MHz | 120 to 62 s for the whole circuit's part |

Two further levers were measured and not taken. A step cap of 50 ps in the duty bench halved its runs but moved every duty figure by 0.13 to 0.29 points, past the bench's own 0.1. The supply_jitter bench with its three tones in one run cost 0.63 of the three single-tone runs, but its figures at ff_cold and ss_cold moved by 7 to 32%, because neither the prescaler there nor the reference is linear enough for the tones to superpose, so the row keeps one tone a run. The bias faults still aim at the swing row, because the loop bench gives no figure with the replica amplifier's inputs exchanged, and the select fault still reruns the full mode_change bench, now 20 s a run. supply_jitter is now the largest bench, at 27% of the simulated total.
