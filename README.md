# Isspra

Isspra is a divide-by-4 clock prescaler for the PLL feedback path of a SKY130 microcontroller. It takes a differential 0.5 to 2.0 GHz VCO clock and returns a CMOS clock at a quarter of that rate, from a 1.62 to 1.98 V supply over -40 to 125 C. The clock path is resistive-load current-mode logic (CML): an input buffer, two master-slave divide-by-2 stages and a self-biased differential-to-CMOS converter. A replica-bias loop sets the tail current of every CML stage so that each latch swings by the drop of a 50 uA reference current across a matched res_high_po resistor, which keeps the latch swing and the supply-induced jitter steady over process, supply and temperature.

```
 inp ─┐  ┌───────┐ ck1p/n ┌───────┐ ck2p/n ┌───────┐ q2p/n ┌───────┐
 inn ─┴─►│ inbuf ├───────►│ div2a ├───────►│ div2b ├──────►│  d2s  ├──► out  (CMOS, fin/4)
         └───▲───┘        └───▲───┘        └───▲───┘       └───────┘
             │ vbn            │ vbn            │ vbn
         ┌───┴────────────────┴────────────────┴──────────────────┐
 iref ──►│ bias   Rref, replica half-latch, two-stage Miller OTA  │
         └────────────────────────────────────────────────────────┘
```

## Results

Every figure below is from the schematic: the transistor-level netlists of cells/ with estimated wire loads, simulated by ngspice with the PDK's models. The table is the spec/table.md of the sign-off run of `make test` on 2026-12-20. The Where column gives the corner, input and mismatch sample of the worst figure, and Least and Greatest span every corner and sample of the row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divides by 4 at typical, 100 output cycles with no missing or extra edge | at least 100, at most 100 | 100 |  | tt fin=2000000000.0 vin=0.2 | 100 | 100 | met on the schematic |
| Correct division from 0.5 to 2.0 GHz input, at 200 mVpp and 1 Vpp differential | at least 100, at most 100 | 100 |  | tt fin=500000000.0 vin=0.2 | 100 | 100 | met on the schematic |
| Input sensitivity at 2.0 GHz, differential peak-to-peak through 50 ohm, with mismatch | at most 200 | 87.508 | mVpp | ss_hot fin=2000000000.0 sample 4 | 22.211 | 87.508 | met on the schematic |
| Latch swing, single-ended I*R, every latch | at least 300, at most 500 | 485.06 | mV | ss_hot | 327.74 | 485.06 | met on the schematic |
| CMOS output duty cycle at 1.6 GHz input into 50 fF, with mismatch | at least 45, at most 55 | 51.246 | % | ss_hot fin=1600000000.0 vin=0.2 sample 2 | 49.008 | 51.246 | met on the schematic |
| Supply current at 2.0 GHz input into 50 fF | at most 4.2 | 3.3591 | mA | tt fin=2000000000.0 vin=0.2 | 3.3591 | 3.3591 | met on the schematic |
| Replica-bias loop phase margin | at least 55 | 80.03 | deg | tt | 80.03 | 82.713 | met on the schematic |
| Start-up from a supply ramp: swing settled within 2% and output dividing | at most 2000 | 645.88 | ns | ss_hot | 159.82 | 645.88 | met on the schematic |
| Maximum divide frequency of the model against the transistors | at most 10 |  | % |  |  |  | not measured |
| Self-checking bench of the self-test counter on the model | at least 0, at most 0 |  |  |  |  |  | not measured |
| Outputs known after reset, in Icarus | at least 0, at most 0 |  |  |  |  |  | not measured |
| Output clock period closed by the flow | at most 4 |  | ns |  |  |  | not measured |
| On-chip variation derate used by the flow | at least 5 |  | % |  |  |  | not measured |
| Worst setup slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing, antenna and DRC violations of the routed counter | at least 0, at most 0 |  |  |  |  |  | not measured |
| Correct division at 2.6 GHz input | at least 100, at most 100 | 100 |  | tt fin=2600000000.0 vin=0.2 | 100 | 100 | met on the schematic (stretch) |
| Additive phase noise at 1 MHz offset, an estimate from .noise | at most -135 | -134.31 | dBc/Hz | tt | -134.31 | -134.31 | missed on the schematic (stretch) |

The rows of the model, the self-test logic and its flow have no bench yet. They are on the pending list (signoff/pending), together with the drawn and extracted div2a, the datasheet and the four planted faults. Stretch rows gate nothing.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential clock, 0.5 to 2.0 GHz, AC-coupled on chip |
| iref | input | reference current, 50 uA sunk from the pin, which carries Rref to vdd |
| out | output | CMOS clock at fin/4, rated into 50 fF |

## Use

You need the PDK under PDK_ROOT, ngspice and the `signoff` command, which this project uses for sign-off and does not contain. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off.

Run the divide bench at typical (2.0 GHz, 200 mVpp), which prints the cycle count and the supply current:

    make sim

Run the unit tests of the benches' measurements, the whole sign-off run over every corner and mismatch sample, and then print the pending list:

    make test

`.ci/run` installs what the tests need and runs `make test`.

## Contents

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and isspra_top, which only wires them |
| benches/ | one ngspice deck per figure of the limits file |
| tests/ | unit tests that run each bench on stand-in cells with known answers; the stand-ins are in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the log of design failures |

## Run time

The CPU time of each bench was measured by running the decks of one sign-off run again, one ngspice thread each, on this 8-core machine. Where the runs of a bench at a corner differ by more than 15% the range is given. The estimate is the architecture's figure for one run.

| Bench | Runs | Estimate a run | tt | ss_hot | ss_cold | ff_cold | All runs | Estimate, all runs |
|---|---|---|---|---|---|---|---|---|
| divide | 26 | 72 s | 37 to 47 s | 36 to 48 s | 43 s | 38 to 49 s | 18.4 min | 31.2 min |
| sensitivity | 16 | 90 s | 57 s | 60 to 72 s | 69 s | 61 s | 16.8 min | 24.0 min |
| duty | 24 | 18 s | 12 to 15 s | 11 to 16 s | 14 s | 13 to 17 s | 5.5 min | 7.2 min |
| startup | 4 | 240 s | 62 s | 54 s | 59 s | 66 s | 4.0 min | 16.0 min |
| swing | 4 | 18 s | 1 s | 2 s | 2 s | 1 s | 0.1 min | 1.2 min |
| loop | 4 | 6 s | 1 s | 1 s | 1 s | 1 s | 0.1 min | 0.4 min |
| noise | 1 | 12 s | 16 s | | | | 0.3 min | 0.2 min |
| Total | 79 | | | | | | 45 min | 80 min |

The benches of the model, the self-test logic and its flow are not written yet, so they are not in the table. The whole of `.ci/run` on a clean clone, package installs included, took 7 min 14 s of wall time and 51 CPU-minutes on 8 cores on 2026-12-20. On a 2-core machine the same CPU time would take about 25 minutes.
