Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that was made. Figures are from the schematic. Those of the clock path come from development runs of the chain with vbn from a stand-in diode, those of the bias from development runs with stand-in tails or the whole circuit, those of the converter from runs of d2s on a stand-in driver, and the swings and corner results quoted after a fix from the sign-off run of 2026-12-20. The entries on the differential converter come from runs of the whole circuit with `signoff sim`, one bench at one corner, and from the converter alone on a stand-in input, all on the schematic.

Clock path
----------

div2a would not free-run with standard pairs
   With nfet_01v8 sense and cross-coupled pairs of 4 to 8 um, the cross pair's gm R stayed under 1 at a quarter of the tail, because the threshold at l = 0.15 um is about 0.81 V with body effect. A divider whose latch can't regenerate on its own loses its speed margin. The pairs were moved to nfet_01v8_lvt at 10 um, and div2a now free-runs at 8.5 GHz referred to the input at tt.

Self-oscillation benches read nothing
   The operating point settles at the symmetric state, where a perfectly matched latch stays forever. An .ic kick on one output was added, and the oscillation is read from the last 5 ns.

Three times the edges at 0.5 GHz and 200 mVpp
   With a buffer gain of 5.7 the clock crossed zero slowly, and div2a, which free-runs over about 100 mV of clock around the crossing, raced through extra cycles. More first-stage gain cured tt and ss_cold but not ss_hot or ff_cold, and a wider second stage pulled the output pole down to 4.0 GHz at tt. The cure was an unequal clock pair in div2a (9 um on the track side, 15 um on the hold side), so the holding latch keeps most of the tail while the clock crosses and the two latches are never transparent together.

First buffer stage short of gain
   With 2 or 3 unit loads the first stage could not reach the needed gain, which goes roughly as gm/Id times half the swing. Its loads were raised to 5 units (0.9 V swing) with a wider LVT pair at l = 0.25 um.

Latch stacks too dense for ss_hot
   The first cut's clock and sense pairs carried 47 to 78 uA/um, where an LVT device needs about 1.0 V of gate-source voltage at ss_hot. The latch tails kept only 0.18 to 0.24 V at the ss corners and ran in triode. Every device of each latch stack now carries 22 uA/um with the whole tail, a gate overdrive of 0.24 V at ss_hot (DC sweep of one nfet_01v8_lvt with its source at 0.35 V, BSIM threshold). A div2a latch runs at 0.35 mA on two-unit loads and a div2b latch at 0.175 mA on four. In development runs of the swing bench every tail now sits 108 mV or more above the saturation voltage of the replica tail at ss_hot and 167 mV or more at ss_cold, with the schematic or the extracted div2a.

div2b latches above the replica ratio
   div2b's clock high is div2a's data high, half a swing above the clock high that the replica copies, so its tails sat half a swing higher and the output conductance of the l = 0.5 um tails added current. Its swings read 409 and 491 mV against replica drops of 397 and 464 mV at tt and ss_hot (development runs of the swing bench). Two units between each div2b clock pair and its tail now drop half a swing, so the tail sits where a div2a tail does. The mean tail currents of div2b then lie within 0.85% of the replica ratio at every corner, and those of div2a within 0.6% (tail currents probed in development runs of the swing bench).

Swings 2% high over the corners
   With Rref at 14 units the swings spanned 340 mV at ff_cold to 475 mV at ss_hot, past the 330 to 470 mV that the design aims at. Rref is now 13.75 units, thirteen in series and a fourteenth shunted by three more, all of the one unit, so the swing still tracks the loads over every corner. In development runs of the swing bench the schematic swings span 331 to 469 mV, and 336 to 471 mV with the extracted div2a in place.

Buffer output pole at 3.6 GHz at ss_hot
   With one-unit loads at 0.7 mA, the second buffer stage, which drives 40 um of div2a clock gates on each output, had its pole at 4.4 GHz at tt and 3.6 GHz at ss_hot (AC at the operating point of the whole circuit, second-stage gain down 3 dB). Its loads and its head are now 0.75 unit (one unit beside three in series) at 0.93 mA, which keeps the swing and the head drop and puts the pole at 5.7 GHz at tt and 4.6 GHz at ss_hot.

Tails written as one wide device
   The kit scales each corner's threshold shift by the instance width and area, so a tail written as w = 48 um with nf = 12 and a drawn 4 um finger do not carry the same current at the corners. With the extracted div2a in place its swings read 2.6% above the replica drop at ff_cold, against 0.3% for the schematic (development runs of the swing bench). The replica, div2b and buffer tails are now written as separate unit fingers, as the drawn div2a has them, which brought the extracted div2a to 1.2% at ff_cold. The schematic div2a keeps nf, so on the schematic it now reads 1.1% under the replica at ff_cold (331 mV).

Self-oscillation under the speed budget
   At 22 uA/um the latch time constant is set mostly by the swing and the capacitance per micrometre of device, not by the current, so lower density costs speed at any current. div2a free-runs at 3.1 GHz referred to the input at tt and 2.6 GHz at ss_hot on the schematic (divide bench with no input), and at 2.3 GHz at ss_hot with the extracted div2a of the same sizes (a development run with the drawn cell's netlist in place), against 4.3 and 2.4 GHz in the speed budget. A 12 um cross-coupled pair free-runs at 4.8 GHz at tt in a development run but needs 0.28 V of overdrive at ss_hot, so it was not taken. This is not mended. Division with a clock does not rest on it: the divide bench divides up to 5.5 GHz at tt and 4.0 GHz at ss_hot at 200 mVpp on the schematic, and the sensitivity at 2.0 GHz is 18 mVpp at worst over the corners and four mismatch samples, all on the schematic.

Replica bias
------------

The replica carried two thirds of its current
   With Rref from vdd to iref and the head copy above the load, the amplifier equalised the drop of six units against fourteen units of Rref, so the replica ran at 116 uA instead of 175 uA. The head copy was moved below rep, so rep carries the load drop alone while the sense device still sees an on device's drain voltage.

Head copy in the reference string
   Putting the head copy into the reference string instead moved iref to vdd - 0.6 V and broke the swing target. It was dropped for the fix above.

Replica current 2% high
   With the load hanging straight from vdd the replica's sense drain sat 0.2 V above a latch's, and its current came out 1.4 to 2% high. The two-unit copy below rep removed this.

Amplifier offset of 9 mV
   The degeneration magnified the mirror's mismatch, and the offset sigma was 9.1 mV with a short LVT pair and a w = 2, l = 1 mirror. A larger pair and a w = 4, l = 4 mirror brought it to 2.0 mV.

Phase margin lost to the long mirror
   The long mirror's pole cut the ff_cold phase margin to 64 degrees with a 1.5 pF Miller cap. The cap was raised to 2 pF.

Replica stack of the wrong devices
   The first replica copied standard nfets of 1 and 1.5 um, while div2a had moved to LVT pairs. The loop drove vbn to 0.92 V at tt, the whole circuit drew 5.0 mA, and div2a failed to divide in mismatch samples. The replica now copies div2a's LVT sense and track devices at a quarter of their width, and vbn is 0.83 V at tt (a development run of the whole circuit with each block on its own supply).

Every tail overdriven at ss_hot
   At ss_hot the LVT clock device needs about 1.0 V of gate drive at the latch current density, so with its gate at the clock high (vdd - 0.4 V) the replica tail sat at 0.12 V, in triode. The loop raised vbn to 0.95 V to force the replica current, the saturated tails of div2b and the buffer then carried up to 60% more, the buffer output collapsed to 60 mVpp and the dividers free-ran. The replica's clock copy is now a switch with its gate at vdd, so its tail stays saturated (0.27 V at ss_hot in a development run of the swing bench with the tail nodes probed). Every latch swing then lies between 328 and 485 mV over the corners in the sign-off run. The latch tails themselves keep only 0.18 to 0.24 V at the ss corners in the same probed run, against the 0.45 V of the headroom budget, which is the next thing to mend in the clock path.

Dividers that never left the balanced state
   A simulated start has no noise, so the dividers stayed balanced to under 1 uV through the whole supply ramp. The start-up bench adds three 1 fC current pulses on one output of each stage during the ramp.

vbn overshoot during the ramp
   vbn rises to the rail during the ramp and comes down at about 1 V/us, so a 2 us run would miss a settle time above about 1 us. The bench runs to 3 us, which still leaves ten output periods after a settle time at the 2000 ns limit.

vbn followed the supply
   Above the loop's crossover the Miller capacitor tied the gate of the pfet output stage to its drain, so vbn followed vdd (19 mV pp under a 20 mVpp, 10 MHz tone at tt). The first stage now mirrors each half of its input pair to its output, one half through an nfet mirror, so that output is referred to ground, and the output stage is an nfet with the Miller capacitor across it and a pfet current-source load. Under the same tone at 1 GHz in, vbn's 10 MHz component is 0.50 mV pp (a fit over 300 ns of a development run at tt), beside 2.9 mV pp of clock kicks. The loop bench gives a phase margin of 95 to 100 degrees over the corners.

Replica clock copy back at the clock high
   Once every latch tail stayed saturated, the switch in the replica's clock copy no longer matched a running latch. Its gate is now at iref, which sits one swing under vdd as the buffer's head does, so the replica copies a latch that tracks.

Converter
---------

52.5% at tt
   A 2:1 squaring inverter tripped below the crossing of the amplifier output, so its output was high 47% of the time. The inverter is now 3:1.

Duty sigma of 1.2%
   The offsets of the small squaring inverters acted on the slow amplifier edges. Doubling the amplifier and the inverters brought the sigma to 0.35% at tt.

Driver skew at ss_cold
   A 2:1 driver lost 2.3 points at ss_cold, where the standard pfet is weak. The driver is now 3:1.

Feedback resistor sized from R C alone
   A first 200 kOhm resistor was chosen for a 45 ns R C, but the amplifier's gain shortens the real time constant and the gate droop at ff_cold would have passed 90 mV. The resistor is 280 kOhm.

A duty cycle printed for a divide-by-2 output
   In one mismatch sample on an early top level the output ran at fin/2 and the bench still printed a duty cycle. The bench now also checks that the mean period is 4/fin within 1%.

Differential converter
----------------------

Out moved 38 ps pp under a supply tone
   The first converter's single-ended amplifiers tripped at about vdd/2 while div2b's common mode follows vdd, and its squaring inverters fought a keeper of nearly their strength, so a 20 mVpp, 10 MHz tone on vdd moved out by 38 ps pp at 1 GHz in (tt). The converter now compares inp with inn in one self-biased complementary amplifier (the Bazes form) and squares its output with two inverters. The supply_jitter bench at 0.5 GHz in, tt, reads 7.5 ps pp at 10 MHz and 4.1 ps pp at 1 MHz.

The amplifier misses its 40 ps
   From div2b's crossing to its own output crossing the amplifier takes 59 ps at tt, and the converter as a whole 181 ps to a rising and 202 ps to a falling out, against the 150 ps budget (a delay probe at 0.5 GHz in). The gate difference rises through zero at only about 3.5 mV/ps, and the amplifier's output node is loaded mostly by its own drains. Doubling a first, smaller amplifier cut its delay only from 88 to 80 ps (at 1.6 GHz in). The amplifier that was kept is three times that first one, and with larger inverters it lowers the converter's supply sensitivity by 14% (0.209 to 0.180 ps/mV in a static probe at 1.75 and 1.85 V) for 0.12 mA more current at 2.0 GHz in.

Idle amplifier at mid-rail
   With the input absent both gates rest at the bias node, and a 10% wider output-side pfet only lifts the amplifier 80 mV above it (a gain near 12), so sq sat at 0.63 V at ff_cold and the driver's nfet conducted. A 50% wider pfet put sq at the rail but cost 1.8 points of duty at tt (49.98% without an offset, 51.75% with it). A keeper on sq of a quarter of the squaring inverter held it too, but added 20 ps of delay and 8% to the delay's supply sensitivity in a static probe at 1.75 and 1.85 V. The fix is the 10% offset with a keeper of a tenth of the inverter. With no input and in three mismatch samples, sq then rests at 0.09 to 0.22 V and out at the rail at tt and ff_cold, and the converter draws 0.59 to 0.61 mA and 1.16 to 1.19 mA, nearly all of it the amplifier's quiescent current. The duty cycle at tt is 50.7 to 51.5% over six mismatch samples.

Operating point of the converter alone on its unstable state
   The keeper makes sq bistable, and at ss_cold one DC operating point of the converter alone came out with out at 0.52 V, a state that no transient keeps. Idle behaviour is read from transients only.

Supply-induced jitter above a third of the CMOS reference
   The project's supply_jitter row, a ratio of at most 0.33, is not met. The supply_jitter bench (0.5 GHz in, 20 mVpp tone) reads ratios of 0.35 to 0.40 at 1 MHz and 0.49 to 1.12 at 10 MHz over the four corners. Three attempts at tt and 10 MHz, each a supply_jitter run on the schematic, are recorded here. The first Bazes converter, with a 2-stage inverter chain, read 0.74 (3.9 ps against 5.3 ps). Larger inverters, doubled amplifier tails, a halved amplifier and a 3-stage chain read 0.81, 0.75, 0.94 and 1.02. LVT nfets in the inverters with a weaker keeper read 0.71, and with an amplifier 1.5 times larger and larger inverters, the design that was kept, 0.70 (0.35 at 1 MHz). At 1 MHz, where vbn moves only 2 to 8 mVpp, and at 10 MHz with the bias block on a clean supply (tt and ff_cold), the present converter reads 0.32 to 0.40, so that is its own share. A static probe at 1.75 and 1.85 V gives 0.18 ps/mV for the converter, about 0.1% of its delay per mV, so its share of the budget (about 1 ps at tt) would take a converter delay near 100 ps. The rest at 10 MHz comes from vbn's ripple, which moves div2b's crossing (0.9 to 1.8 ps) and modulates the swing that reaches the converter. vbn's ripple is 14.5 to 16.5 mVpp at 10 MHz and 2.2 to 7.7 mVpp at 1 MHz.

Converter jitter at 10 MHz after the bias loop was mended
   With the bias loop's output stage referred to ground, vbn's tone fell under 0.5 mVpp and the CML path's share (cml_tone_ps) to 0.11 and 0.17 ps at tt. The supply_jitter bench at tt still read 0.310 at 1 MHz (1.67 ps against 5.40 ps) and 0.408 at 10 MHz (2.20 ps against 5.41 ps), so the converter carried nearly all of it. The figures of this entry and the next come from supply_jitter and duty runs on the schematic with div2a extracted, at tt and 10 MHz unless another corner or tone is named. The rest come from the converter alone on a stand-in input, 400 mV differential at 125 MHz with 80 ps edges through 2 kOhm, whose common mode sits 0.2 V under vdd, into 50 fF at tt.

   With the built-in offset removed (the output-side pfet as wide as its partner), the bench read 0.416 (2.23 ps). The offset does not turn div2b's common mode into a differential error, so it was kept.

   The converter alone showed where the tone enters. Out's rising edge moved 1.81 ps at 10 MHz, 1.46 ps with the input's common mode held still, and 1.55 ps at 1 MHz. With the amplifier's pfets on a clean supply it moved 0.74 ps, and with the driver's pfet on a clean supply 1.25 ps. In the whole circuit the converter on a clean supply of its own read 0.104 (0.55 ps), and the converter alone on the tone 0.257 (1.36 ps). The amplifier carries most of the share. div2b's common mode, which rides on vdd, reaches both gates above the gate-bias corner near 6 MHz and adds about a fifth at 10 MHz.

   The gate bias resistors were cut from 100 to 25 kOhm, which puts that corner near 23 MHz, and the squaring nfet was doubled to 3 um for a faster path to out's rising edge. The bench read 0.370 (1.93 ps), and 0.297 at 1 MHz. With 13 kOhm and the squaring pfet cut to 3 um it read 0.346 (1.85 ps). That inverter's lower trip point raised the duty cycle by about 4 points, to 54.2 to 56.1% over the four corners with mismatch, past the specification's 55% at tt, ss_hot and ff_cold. The squaring inverter went back to a 4.5 um pfet with a 2.25 um nfet, which reads 0.363 (1.90 ps) with the duty cycle at 51.6 to 54.0%.

   Two other changes were tried and dropped. A pfet_01v8_lvt driver pfet at l = 0.35 um and the same width moved out's rising edge 1.80 ps on the converter alone, for 20 ps more delay. MIM caps from an to a gate, to balance the amplifier's kickback into div2b, made the jitter worse. About 8 fF to gp read 0.442, and about 4.5 fF to gn, on the 13 kOhm converter with 3 um squaring devices, 0.377.

A lower gate resistance cost the duty margin
   A converter with 13 kOhm gate resistors and a squaring inverter of a 2.25 um nfet and a 4.5 um pfet was the last attempt on the ratio, and it was not kept. The table gives its supply_jitter runs (schematic, div2a extracted). It met the row's 0.33 at tt and ff_cold at 1 MHz and, by a margin within the bench's numerical error, at ss_cold at 10 MHz, and missed it at ss_hot at both tones and at tt and ff_cold at 10 MHz. At ss_cold and 1 MHz the bench of that time gave no value, because the reference divider's fit showed 1.25 ps of drift over a window that sampled 124 of the tone period's 125 output periods, and the line that reported the drift stopped ngspice on an unset variable. The bench now times edges over a whole number of tone periods and prints that refusal correctly.

   ======== ========= ============ ============= =====
   Corner   Tone      Out's tone   Reference     Ratio
   ======== ========= ============ ============= =====
   tt       1 MHz     1.53 ps      5.03 ps       0.305
   tt       10 MHz    1.90 ps      5.24 ps       0.363
   ss_hot   1 MHz     3.72 ps      9.70 ps       0.383
   ss_hot   10 MHz    3.95 ps      9.67 ps       0.408
   ss_cold  1 MHz     no value     no value      none
   ss_cold  10 MHz    6.29 ps      19.09 ps      0.330
   ff_cold  1 MHz     0.78 ps      2.55 ps       0.304
   ff_cold  10 MHz    0.98 ps      2.65 ps       0.371
   ======== ========= ============ ============= =====

   Its duty cycle over six mismatch samples was 53.5 to 54.0% at tt, 53.3 to 53.8% at ss_hot, 51.6 to 52.1% at ss_cold and 53.0 to 53.6% at ff_cold (duty bench), about a point under the specification's 55% where the converter with 100 kOhm gate resistors keeps more than three. It still divided, started up and rested at a rail with no input. Since it met the ratio at no corner where the 100 kOhm converter misses it by more than the bench's error, the 100 kOhm converter stays, and the ratio is on the pending list.

   The reference's fitted tone is not steady at ss_cold. At 10 MHz it read 15.62 ps in one run and 19.09 ps in another that differed only in the converter, while the prescaler's tone read 6.15 and 6.29 ps, so the ratio there carries about 20% of numerical error.

Quiet rail and converter on it
------------------------------

The entries of this section come from development runs on the schematic with div2a extracted, with `signoff sim` one bench at one corner: the rail bench, the converter's own operating point, and supply_jitter, duty and divide runs of the whole circuit with private variants of the rail or the converter. Where a run used an ideal rail in place of isspra_rail, the entry says so. The runs of the tail and duty-cycle entries had 2.9 pF on vbn, which was dropped again (the last entry).

A short native follower passed the tone
   The nfet_03v3_nvt follower at W = 40 um and L = 0.5 um, with its gate at vdd, sat in triode at ss_hot and passed 0.56 of a drain tone to vddq. A gate 0.2 to 0.3 V below vdd saturated it, but its short channel still passed 0.14 to 0.16. At L = 0.9 um, the longest that the PDK bins for the device, its threshold is about 0.3 V higher, which keeps it saturated with its gate at vdd at every corner, and it passes 0.055 to 0.07. The follower is 160 um wide at L = 0.9 um, and the gate needs no drop below vdd. The 5 V native device passed under 0.013 but left vddq at 1.08 to 1.19 V at 1.62 V.

An LVT start-up switch would leak into the filter
   Released, the switch across the gate filter's resistor has its gate and source at vdd. An LVT pfet of the needed strength conducts 52 nS there at ss_hot, 2% of the filter resistor's conductance, so the switch is an HVT pfet (0.15 pS at ss_hot).

The rail's rejection read at a static operating point
   An AC analysis of the rail at its operating point, with the converter resting in one state, read 0.26 to 1.41 mVpp on vddq at 50 MHz over the corners, against 0.59 to 1.06 mVpp with the converter running. The running converter draws its current in pulses and takes its input's common mode from vdd, which partly cancels vddq's own tone. The rail bench runs a transient with the converter toggling at 125 MHz.

Slow inverters on vddq
   The first converter on vddq squared its amplifier's output with an inverter of a 1.5 um nfet and a 4.5 um pfet, which took 173 ps to a rising and 291 ps to a falling out at tt (1.38 V on the ideal rail). A 3 um and 9 um inverter took 171 and 251 ps, and a chain of four tapered inverters 288 and 357 ps, because each stage on 1.38 V took 50 to 90 ps. One squaring inverter of 2.5 and 12 um with narrower mirror pfets took 207 and 219 ps.

A lower gate resistance raised the ratio
   25 kOhm gate bias resistors (a corner near 29 MHz) in place of 100 kOhm raised the supply_jitter ratio at tt and 10 MHz from 0.199 to 0.254, with the converter on the ideal rail and its driver on vdd. The 100 kOhm resistors stay.

The driver on vdd set the ratio
   With the driver on vdd, out's rising edge is pulled up by a pfet whose drive follows vdd. On isspra_rail at tt and 10 MHz the ratio read 0.244 with the driver on vdd and 0.125 with it on vddq, and 0.199 and 0.075 on the ideal rail. The driver moved onto vddq, so out swings from vss to vddq.

The converter's tail passed the input's common mode
   With the driver on vddq, the ratio at ff_cold and 50 MHz read 0.426, over the row's 0.33. Probes at that case split it. With vddq ideal it read 0.46, so the rail was not the cause. With the converter's input common mode removed (its gates driven by a differential copy of the mux output, the real converter kept on the mux as a load) it read 0.32, and with vbn ideal as well 0.316. The input's common mode, which rides on vdd and passes the AC coupling above 7 MHz, moved the tail's drain, and the tail of 0.5 um fingers changed its current with it, so the amplifier's delay followed the supply. A tail of sixteen 1 um fingers, with 2.9 pF on vbn (see below), read 0.116 there, and 0.037 to 0.196 over the four corners at 1, 10 and 50 MHz. Once the squaring inverter was resized for the duty cycle below, tt read 0.215 at 10 MHz and 0.234 at 50 MHz. Pairing the tail's fingers on shared drains, which halves the drain junction that the common mode charges at every edge, brought tt to 0.171 and 0.223, and the resized inverter to 0.162 and 0.173.

Duty cycle read at vdd/2 from a swing to vddq
   With the driver moved onto vddq, out swings to vddq but is read at vdd/2, as the logic on vdd reads it, and the standard pfets on vddq have little gate drive at 1.27 V. The duty bench read 44.8 to 45.6% at ss_cold and 45.3 to 46.1% at ss_hot (two mismatch samples). An LVT driver pfet (20 um, L = 0.35 um) halved out's rise at ss_cold (213 to 110 ps) but put ff_cold at 52.7 to 53.7%, and standard nfets in the driver and the squaring inverter, which slow the falls at the slow corners as the rises slow, left ss_hot at 46.5 to 47.3% over six samples.

The squaring inverter's trip moved with temperature
   With the long tail the duty cycle fell to 44.4 to 45.1% at ss_hot. The squaring inverter's standard pfet is set by its threshold and its nfet by mobility, so its trip point moved with temperature, and sq's fall lost 40 ps at ss_hot while its rise lost 52 ps at ss_cold. An LVT pfet (6 um, L = 0.35 um) with a 4 um standard nfet holds the trip, and the duty bench reads 49.4 to 52.1% over the four corners with six samples. A 4 um LVT pfet sat too high (53.4% at tt and ss_hot), and a wider standard nfet alone moved every corner by about a point and kept the 6-point spread.

vddq's ripple as wide as the start-up band
   With the driver on vddq and 4 pF on vddq, vddq rippled by 31 mVpp at ff_cold at out's edges, as wide as the start-up bench's 2% band, and the bench ran on to 9 us without seeing the rail settle (a development run of the start-up bench at ff_cold). vddq now has 16 pF, its ripple is 11 to 19 mVpp, and the rail settles 97 to 129 ns after the supply's 90% point (sign-off run of .ci/run on a clean clone of 71fdc49).

vbn's tone at 50 MHz
   vbn carried 0.71 mVpp at ff_cold and 50 MHz against 0.40 mVpp at 10 MHz, and the CML path's share of out's tone (cml_tone_ps) follows it. 2.9 pF of decoupling on vbn in place of 1 pF cut vbn's tone to 0.48 mVpp and cml_tone_ps from 0.61 to 0.52 ps there, and the loop bench read a phase margin of 78 to 85 degrees (5 pF gave 70 to 78). It was not kept. The replica loop then started more slowly, and in the sign-off run of .ci/run on a clean clone of 716623a the swing bench, which reads the latches 0.5 us after its supply ramp, found the replica drop still moving at ss_hot (0.474 to 0.451 V over its last 200 ns) and at ss_cold (0.839 to 0.426 V), so it gave no swing there. vbn keeps 1 pF.

The converter's tail kicked vbn
   In the sign-off run of .ci/run on a clean clone of 054d914 the start-up bench gave no figure at tt, ss_hot and ss_cold: the replica swing still crossed the edge of its 2% band at the end of its 9 us run. The converter's tail drain falls almost to vss while the mirror is off and recovers at the next edge, and the tail, sixteen 1 um fingers on vbn, coupled each step into vbn, which every CML tail and the replica share. Its gate now takes vbn through 100 kOhm with 0.5 pF beside it, and the start-up bench reads 134 ns at tt and 215 ns at ss_hot. The supply_jitter ratio, which the converter's response had partly offset, rose at tt from 0.149 and 0.138 to 0.203 and 0.217 at 10 and 50 MHz, and at ff_cold at 50 MHz from 0.202 to 0.243 (development runs).

The power-good delay kept its charge through a power-down
   The start-up bench started only from every node discharged, so no run cycled the supply. With the supply on for 2 us, off for 2 or 4 us and back with the same 1 us ramp, the start-up bench read 8100 ns at ss_cold after both off times, the end of its run, with vddq still outside its band (development runs of 2026-12-22 on 483d242's circuit, schematic with div2a extracted). Nothing discharged the delay node late while vdd was off. It still held 0.89 V when the supply returned, so latebar stayed low and the start-up switch off, while the follower's gate, pulled down to 0.5 V through the switch's drain junction, recharged through the 3 us filter alone. An nfet on late, gated by vbnlow, now empties the delay while vbn is down, which it is early in every ramp. The bench has a power-cycle case (toff), and the project row startup_power_cycle holds it to 2000 ns at every corner after 2 and 4 us off. The same runs after the fix read 220.9 ns at ss_cold after both off times, and the sign-off run of .ci/run on a clean clone of 8394f75 reads 119 to 227 ns over the four corners and both off times.

A slow supply ramp leaves vddq behind
   From a 20 us supply ramp with every node discharged, vddq came within 2% of its settled value only about 6 us (tt) and 8 us (ss_cold) after the ramp's end, while the swing had settled before it (development runs of 2026-12-22 of the start-up deck with a 20 us ramp on the circuit of 8394f75, schematic with div2a extracted). The power-good delay runs a fixed time from vbn's rise, so the start-up switch lets go while a slow supply is still rising, and the follower's gate then follows vdd through its 3 us filter alone. It is not fixed. The case is on the pending list, and no row or bench holds a slow ramp.

Benches
-------

Parameters were invisible in the control block
   A .param is not a vector in .control, so the stop time read as zero. Every value that the control block needs is passed with .csparam, which also follows the values that sign-off places after the deck.

The transient step capped the internal step
   ngspice limits its internal step to the print step, so a 1 ps step ran a 220 ns divide bench in 1 ps steps. The step is now a hundredth of an input period.

A shared measure script replaced the circuit
   Sourcing a control script from a deck loads it as a new circuit, so a later reset or transient runs on nothing. The cycle count is written out in each deck that needs it.

The noise analysis was refused after a save
   A save list restricts every later analysis, and .noise then stops with no data. The noise runs now come before the save, and edge slopes are taken from deriv() with a find-when measure because the measure's own deriv is not supported in a control block.

Control-block syntax in the duty bench
   ``>`` inside a ``let`` is read as output redirection, ``min`` is not a function of vectors, and ``$&{k+1}`` is not substituted. The bench uses ``gt``, ``vecmin`` and separate count vectors.

Swing bench read a free-running stage at ss_hot
   With the static clock low at vdd - 0.8 V, the LVT clock device of the off side still conducted at ss_hot, both latches of a stage tracked at once and the stage free-ran, so three latches were read as undecided. The static clock low is now at ground, so each tail is wholly steered and the bench reads I R.

A bench stand-in crashed ngspice
   A stand-in top level left iref fed by the bench's current source with nothing else on it, and ngspice crashed on the .ic line of the duty bench. Every stand-in now terminates its pins.

Decks failed when run by hand at tt
   Run by plain ngspice outside sign-off, every tt deck stopped at the model check with "Pclm is not positive" for one nfet_01v8_lvt bin (div2b's 1.7 um fingers), while the ss decks ran. The PDK's own start-up settings turn that check off. A deck run by hand needs a .spiceinit beside it holding ``set ngbehavior=hsa``, ``set ng_nomodcheck`` and ``set num_threads=1``, which is what the CPU-time runs of the README used.

Reference tone varied with the rest of the deck
   With the step at a hundredth of an input period, the reference divider's fitted tone at tt and 10 MHz read 4.86 to 5.48 ps in runs that differed only in the converter, because every device shares the time points. Halving the step at tt (a supply_jitter run of the present converter with step_fraction = 0.005) moved the ratio from 0.349 to 0.345 at 1 MHz and from 0.705 to 0.679 at 10 MHz. The prescaler's tone moved by under 1% and the reference's by 1.4% and 4.6%, so the ratio carries about 4% of numerical error at 10 MHz. The halved step costs twice the CPU time (190 s at 1 MHz), so the bench keeps a hundredth of an input period.

A low tone needs a whole period
   A fit of the tone over part of its period trades it against the offset and drift terms. The supply_jitter window is at least one tone period (1 us at 1 MHz) and at least 400 ns, and drift over the window is fitted beside the tone and printed as drift_ps.

Swing read from static clocks
   The swing bench clocked the latches from fixed levels that the running circuit never has, and read the swing as high minus low output, which reads low by the off device's current. It now runs the whole circuit at 0.5 GHz after a supply ramp with vbn discharged, and reads each latch's drops from the top of its loads, summed, where the latch has settled.

div2b read as unsettled
   A first settling check compared each sample with one 0.1 input period earlier, which still fell in div2b's 10% overshoot after a flip at tt. The check now looks 0.05 input period back. With the extracted div2a at ss_hot, div2b was still flagged, because it was read 0.55 ns after div2a's slave had clocked it and its outputs still carried 5 to 10% of their change. Each latch is now read only at the end of a half period of its own clock, which for div2b is every other input half period.

Swing read on a rising clock
   At 200 mVpp the buffer's clock is still rising where each latch is read, the tail node follows it, and the node's charging current adds up to 2.7% to the load drops at the ss corners. The bench now drives at 1 Vpp, where the clock is flat by then.

A deck run by hand at the wrong supply
   A loop deck run by hand with the corner's settings put ahead of it ran every corner at 1.8 V, because the deck's own default of vdd came later and won. Hand copies of a deck must drop its default of vdd.

Edge times rounded to seven digits
   A measure keeps its result to seven significant digits, so the supply_jitter bench's edge times were rounded to 0.1 ps before 1 us and to 1 ps after it. Each crossing is now measured as a delay from a start on a 0.1 ns grid, which prints exactly. At tt and 1 MHz the old deck read a tone of 1.747 ps and a ratio of 0.326, and the new one 1.764 ps and 0.330 on the same circuit.

Harmonics of the tone read as drift
   At ss_cold and 1 MHz the reference divider's fit read 1.43 ps of drift in a window from 200 ns and 1.50 ps in one from 1200 ns, one tone period later, while its slope over both periods was 0.18 ps. Over one tone period a harmonic's sine is not orthogonal to the drift term, and the reference's delay is least linear in vdd at ss_cold. The fit now carries the second harmonic at every tone and the third where it lies below the edges' Nyquist rate. With the second alone the reference still read 1.2 ps of drift in a later run there, and with the third 0.27 ps, its residual falling from 0.46 to 0.15 ps rms.

A crossing at the start of a measure
   On a stand-in, a crossing within one time step of a measure's start was placed 3.5 ps off. The bench skips a first crossing that lies less than 0.1/fin after the settle time.

Layout of div2a
---------------

The figures of this section come from the extracted layout (Magic, capacitance only) of layout/isspra_div2a.tcl, with the other blocks as schematics. The first drawing was made to the first-cut sizes, and the whole analog configuration passed on it. The layout was then redrawn to the settled sizes (0.35 mA a latch, two-unit series loads) by editing the script's size table.

Slave sense pair wired to the wrong inputs
   The script first gave both latches the same input names, but the slave's sense pair takes the master's outputs in the opposite order (xssp drains outn from mp, where xmsp drains mn from outn). LVS of the first drawing reported mp and mn wired differently. The slave's two inputs were exchanged in the script's net table.

Vias without their metal overhang
   Square via areas of 0.26 um left 0.055 um of metal 1 wherever a line ended at its via, and KLayout's via.5a and Magic's via.5a - via.4a rules flagged 67 and 972 places. Every via now carries a metal 1 patch 0.03 um longer vertically and a metal 2 patch 0.03 um wider horizontally, since vias always join a vertical metal 1 line to a horizontal metal 2 bar.

Load stub beside its own trunk
   A stub dropped from a load resistor landed 0.08 um from the trunk of its own net. Metal on one net still needs its spacing (m1.2), because the two pieces only meet on metal 2. The stub is now placed on its own trunk where the pad allows it, or at least 0.43 um from any trunk that reaches its height.

Sense pairs too far from a tap
   With one tap row under the tails, the sense pairs lay more than 15 um from a substrate tap (LU.2, 36 places). A second vss tap row is placed above the cross pairs.

Wire loads refused by LVS
   LVS refuses the schematic's cw_ wire-load capacitors as ideal elements. They were removed once div2a was drawn, and the extracted netlist now carries the wiring.

Stage runs voided by a missing edge
   Above its speed the extracted div2a drops edges, the edge measure then finds nothing and sign-off voids the run instead of printing a low count. The stage bench lists tedge in may_fail, as the divide bench does.

Speed lost to extraction
   The first drawing to the settled sizes gave each output net 21.6 to 23.1 fF of extracted wiring capacitance, against the 6 and 12 fF wire loads that the schematic had. A Magic extraction of the device strips with their own bars alone gives about 12.5 fF an output, so the trunks and jumpers of the channel between the latches carried the other 9 to 10 fF. About 5.5 fF couples the two outputs of a latch, 1.4 fF of it inside the cross-coupled pair. Spacing the complementary gate bars 1.0 um apart and the jumpers 0.8 um apart took only 0.5 fF off each output and grew the area by 20% (1582 to 1905 um2), so it was not kept. Moving the trunks of each latch's inner nodes (the clock pair's two drains and the tail node) to the latch's outer side narrowed the channel from 13.5 to 9.9 um and brought the outputs to 20.6 to 21.9 fF, and that drawing is kept. In the stage bench at ss_hot with 200 mVpp, the schematic without wire loads divides at 3, 4 and 5 GHz, while the extracted div2a divides up to 3.75 GHz and gives no correct cycle at 4 GHz. At tt the extracted div2a still divides at 5 GHz. The 2.0 GHz row keeps a margin of 1.75 GHz at ss_hot.

Real-number model
-----------------

The entries of this section come from runs of the model bench with `signoff sim`, one corner at a time, with div2a extracted and the other blocks as schematics, and from the sensitivity bench swept from 0.3 to 6 GHz at tt and ss_hot (`make datasheet-runs`). The model runs that tried the three curves below ran every corner at 1.8 V, before the supply fault of the next entry was found. The sensitivity sweep ran at each corner's own supply.

Sensitivity curve wrong below the self-oscillation
   The first curve took div2a's least clock swing as a floor plus a term that grows without bound at its speed limit, fitted at 2.0 GHz and at the highest frequency of three source swings. It met the fmax comparison within 1% at every corner, but it fell monotonically with f, so below 3 GHz it read up to seven times under the transistors at tt and went negative at ss_hot below 1.4 GHz. div2a alone showed that its least swing falls in proportion to the detuning from its own oscillation, as an oscillator locked to the clock does (182, 130, 82 and 32 mV at 0.5, 1.0, 1.5 and 2.0 GHz at ss_hot). Three forms were tried against the sensitivity sweep. A 1/f slew term was worst by 1.59 at tt and 1.72 at ss_hot. A lock line below the self-oscillation joined to the speed term by a maximum was worst by 1.90 at tt near 3 GHz. A lock line, a straight rise to a knee a quarter above the self-oscillation and the speed term past it was worst by 1.59 at tt (2.5 GHz, where the whole circuit needs more swing than div2a alone) and 1.25 at ss_hot, and it is kept. Fitted at each corner's own supply by the present bench (`make datasheet-runs` of 2026-12-21), it is worst by 1.57 at tt, again at 2.5 GHz, and 1.18 at ss_hot, so the aim of a factor of 1.5 is still missed at that one point. It costs one free-running run and two more bisections of div2a, about 5 to 6 CPU minutes a corner in all.

Block runs at the typical supply
   The model's decks include the corner's header first and set their own default supply after it, and ngspice takes the last definition, so every block run of the model bench ran at 1.8 V whatever the corner. The bench now writes the corner's supply over each deck's default. At ss_hot the whole circuit's highest frequency at 200 mVpp then moved from 3.92 to 3.88 GHz, and the model still agreed within 0.7%.

Unknown parameters read silently
   The model's first parameter reader matched names with a `case` on strings. Icarus 13 compiles such a `case` wrongly (vvp reports an operand width mismatch) and takes no branch, so the reader neither set a known parameter nor stopped on an unknown one, and the typical values stayed. The reader now compares names in an if and else chain and stops on any name it does not know, which a unit test checks.

Model bench voided under the replica fault
   In the first CI run with the model bench, the planted fault that halves the replica load ran the model bench at every corner, and three of the four runs stopped with "div2a never divided at 1 GHz". The bisections of div2a's least swing at 1.0 GHz and at the knee then reached only 320 mV, while the faulty bias needs more than 290 mV at tt. They now reach 1.28 V, and the bench fits the faulty circuit at tt (4.10 mA at 2.0 GHz) and ff_cold (5.20 mA). At ss_hot and ss_cold div2a still does not divide at 1.0 GHz with 1.2 V of clock, so no curve can be fitted there and the fault's entry on the model's current stays a listed miss (sign-off run of 2026-12-21).

Self-test counter
-----------------

The entries of this section come from the self-test bench (Icarus, on the model) and from runs of flow/run.sh.

A held start restarted the run forever
   The first cut took start as a level, so a start held high began a new run as soon as each window closed, and no result was ever held. Start now acts on its rising edge, and only while the counter is idle.

A stopped prescaler passed on an old count
   When clk_div stopped in the middle of a window, the divided-clock domain kept its window high and its partial count. A second run started with the prescaler still stopped and resumed after its window then counted on from the old value, and it passed with an expected value two counts above that. A stopped run also showed the previous run's count beside fail. Every start now resets the divided-clock domain for one reference period through its reset synchroniser, and the window opens one period after that reset is released, which leaves at least 12 divided periods at 0.5 GHz in.

Incrementer too slow at the slow corner
   The flow platform's half-adder map turned the count's incrementer into a ripple chain, which missed the 4 ns period by 1.16 ns at ss_100C_1v60. The flow's adder map is left empty, so ABC builds the incrementer, and the counter then closes with 0.41 ns of setup slack at the slow corner.

Model and self-test
-------------------

The entries of this section come from runs with `signoff sim` of the model and model_current benches, one corner at a time, with div2a extracted and the other blocks as schematics, from hand runs of the model_current deck on the same netlist, and from the self-test and model unit tests in Icarus.

Model current read before the bias settled
   The mean supply current of the whole prescaler at 2.0 GHz read 2.888 mA over the input periods 16 to 32 after the operating point, against 2.900 mA over periods 144 to 160, and it settled with a time constant of about 13 ns (hand run at tt). The model_current bench now averages over 16 periods after 48, which reads 2.896 mA at tt against the divide bench's 2.900 mA over 100 output cycles. A step of a fiftieth of an input period moved the mean by under 0.01% against a hundredth and halved the run, so the bench takes it.

Floor of the lock not fixed by the bisections
   div2a's least clock swing near its self-oscillation was first fitted as a floor and a window through the bisections at 1.0 and 2.0 GHz as they stood, which stopped at 10%. At tt their least passes (108.0 and 47.7 mV) gave a floor of 13.6 mV, but the other end of either bracket (102.5 mV at 1.0 GHz or 44.7 mV at 2.0 GHz) gave 21.0 or 0 mV, because the floor is a small difference of two squares. The bisections at 1.0 and 2.0 GHz now stop at 3%, which costs four more runs of div2a a corner. At tt the floor then comes out at 20.4 mV (19.6 to 21.0 mV over the ends of the brackets), and the whole circuit needs 22.9 mV of clock at div2a's self-oscillation (the sensitivity bench at 2.745 GHz, 3.55 mVpp).

A bisection stopped after one run
   The first deck that gave the 1.0 GHz bisection its own stop made the stop a vector inside the loop, after the first analysis. Such a vector lives in the plot of the analysis before it, and the next run's plot no longer holds it, so the loop's test failed after one run and the bench stopped with "div2a divided at every clock swing at 1 GHz" at tt and ss_hot. The vector is now made before the first analysis, with the others that the loops share.

A select on the wrong edge showed no runt in the model
   With the model's select clocked on the rising edge of q3, where q2 and q3 differ, the zero-delay model gave no short pulse at a change, only a pulse of three divide-by-4 half periods. The unit test of the mode change therefore requires every pulse of out to be a half period of one of the two ratios, which catches that edge.

Run time
--------

The entries of this section come from single runs of `signoff sim` at -j 1, one bench at one corner, with div2a extracted and the other blocks as schematics, timed with /usr/bin/time on an 8-core Xeon at 2.0 GHz that other jobs shared. A bench takes 1.3 to 3.5 times as long there as in the sign-off run of 2026-12-21, so only the ratios carry over.

Tails written with m kept one finger's mismatch
   A tail written as one unit finger with m copies draws one mismatch value for all of its copies, and with m alone that value keeps the spread of a single finger. In an operating-point run of 40 copies of each form at tt with the kit's mismatch on (0.75 V on the gate, 0.4 V on the drain), six separate fingers spread their current by 1.3% (one sigma), one finger with m=6 by 3.9%, and one finger with m=6 and mult=6 by 1.4%. The kit divides its threshold draw by the root of l w mult, so each tail of the buffer, div2b and the replica that is written this way sets mult to its copy count as well, and keeps the whole tail's spread. The shared draw still moves the copies together, which bears on no row because a tail's current moves both halves of its latch or pair alike.

Mismatch samples drawn anew after the tails were merged
   The kit's mismatch values are drawn in netlist order, so taking 54 tail fingers out of the buffer, div2b and the replica gives every later device a new draw for the same seed. Without mismatch every figure stayed the same to the last printed digit (swing at ss_hot and ff_cold, divide at tt and ss_hot, loop at ss_hot, startup, duty and supply_jitter at tt, sensitivity at tt with the old bisection). The sensitivity samples read 6 to 12 mVpp at tt and 4 to 10 mVpp at ss_hot afterwards, against 8.2 to 11.3 and 6.7 to 8.2 mVpp in the sign-off run, and the duty samples at ff_cold 51.9 to 52.6% against 52.2% at most, as a new draw of the same spread. The narrow bracket of the sensitivity bench also lands on even millivolts, so a figure reads up to 2 mV above the threshold, where the wide bracket read up to 1.6 mV above it (at ss_hot without mismatch 8.2 mVpp before and 10 mVpp after, with 8 mVpp failing).

Neither bias fault can be aimed at the loop bench
   The loop bench takes about 1 s a corner against 75 to 84 s for the swing bench in the sign-off run, but with the OTA's inputs exchanged it prints no phase margin at any corner, because it refuses a loop gain of the wrong sign. signoff counts a run that gives no value as no catch, so the fault stays on the swing row. The fault that halves the replica load leaves the loop row met at every corner (93.7 to 103.8 degrees), so it stays on the swing row too.

A coarser step cap in the start-up bench saved little
   Raising the start-up bench's step cap from 50 to 100 ps cut its run at tt by 11% and moved its first counted edge by one input period, so it was left at 50 ps. In the divide and sensitivity benches a cap of a fiftieth of an input period, in place of a hundredth, kept every figure (cycles, idd_ma within 0.03% and the bisection's result at tt and ss_hot). It cut a divide run by 20% at 2.0 GHz and by 40 to 50% at 0.5 GHz, and a sensitivity run by 32% at tt and 49% at ss_hot.

A coarser step in the mode_change bench broke a stand-in test
   A step cap of a fiftieth of an input period, in place of a hundredth, cut a mode_change run at tt from 297 to 160 s of CPU and moved its figures by under 0.1 ps (0.8373 against 0.8374 of 2/fin, 243.3 against 243.2 ps). With the ideal 5 ps edges of the stand-in, though, the change-over of a select past the window read 1295.9 ps against the 1300 ps that the stand-in sets, outside the test's 3 ps. The step was left at a hundredth (single runs at -j 1 after the first sign-off run with the divide-by-8 path).

Divide-by-8 path
----------------

The entries of this section come from ``signoff sim`` runs of 2026-12-21 on the schematic, with div2a extracted and the other blocks as schematics with their wire loads.

div2c at half of div2b's current
   A div2c of four-micron devices on three replica fingers a latch saves 0.18 mA, but the extra load resistance slowed its output enough to move the mux select's crossing from 294 to 359 ps after q2's fall, and the shortest pulse of out at a mode change fell from 0.84 to 0.78 of 2/fin (mode_change at ss_hot, 2.0 GHz, the first four changes for the half-current cell and all sixteen for the full one). That leaves under 0.03 of margin on the 0.75 row before extraction, so div2c stays a second instance of div2b.

Bisection limited by parameter digits
   The metastability search passed the time of div8's edge to the deck with alterparam, which formats the value with six digits. At about 17 ns that is 10 fs, so the search stopped narrowing long before the first latch was balanced, and successive steps landed on the same edge time. The search now sets the edge of q3 once and bisects only an offset from it, which keeps six digits of the offset.

Search state lost between runs
   The first metastability deck kept its bracket in vectors made after the first transient. Each later transient opens a new plot, and those vectors were no longer found, so every step ran with the default edge time. Every vector that the search carries from run to run is now made before the first transient, where it outlives the later plots.

Supply-induced jitter read higher with the mux
   With the mux between div2b and the converter, the supply_jitter bench at tt, 0.5 GHz in and a 10 MHz tone read a ratio of 0.452 against 0.397 for the same bench on the circuit without the divide-by-8 path, run the same day. Out's TIE at the tone rose from 2.22 to 2.39 ps and the CML path's share, now read at the mux output, from 0.14 to 0.27 ps, so the mux stage's delay moves with the supply as div2b's does. The reference's TIE fell from 5.59 to 5.27 ps in the same deck although its circuit is unchanged, so about half of the ratio's move comes from the fit's sensitivity to the simulator's time steps. No fix has been tried, and the supply_jitter row stays open.

Divide-by-8 duty row at typical only
   The project's row on the duty cycle with div8 high named no corners, so the first sign-off run with the divide-by-8 path ran it at tt alone (two samples, 50.9 and 51.1%). The row now lists the four corners, as the divide-by-4 duty row does.

Reference refused at ss_cold and 1 MHz
   In the first sign-off run with the divide-by-8 path, the supply_jitter bench printed no ratio at ss_cold with the 1 MHz tone, because the CMOS reference's edges drifted by 1.49 ps over the 1 us window, past the bench's refusal at 1 ps. The reference's circuit did not change, and the same case printed a ratio in the sign-off run before the path was added. No fix was made, and the case stays under the open supply_jitter row.

Mode-change plot read the wrong file format
   The datasheet's plot generator was written for ngspice's default wrdata layout, four columns with the time repeated before each vector, while the mode_change bench writes one time scale with named columns (time, div8, out), so `make datasheet` stopped on the first line of the bench's file. The reader now takes the bench's layout and refuses a file whose header is not time, div8 and out in that order. The same run stopped again on the supply_jitter case that printed no figure (ss_cold, 1 MHz). That case is now drawn as an empty slot marked "no figure", and the generator prints a line saying so (`make datasheet` of 2026-12-21 on the sign-off run of 29c2bbb).

Run-time cut and the divide-by-4 pattern
----------------------------------------

The entries of this section come from ``signoff sim`` runs of 2026-12-21 at -j 1, one bench at one or four corners, timed with /usr/bin/time on this 8-core AMD EPYC machine while other runs shared it, with div2a extracted and the other blocks as schematics.

A looser step cap moved the duty cycle
   With the duty bench's step cap at 50 ps in place of 20 ps, four runs at tt (two samples in each mode) took 56 s of CPU in place of 114 s, but every duty figure fell by 0.13 to 0.29 points (51.23 to 50.95% for the first divide-by-4 sample). The bench's own settle rule holds the figure within 0.1 points, so the cap stays at 20 ps.

The mode_change stand-in needs a finer step than the circuit
   With the step cap at a twentieth of an input period, mode_change at tt took 29 s of CPU in place of 120 s and its figures moved by 2 ps at most (shortest pulse 0.8685 to 0.8704 of 2/fin, change-over 244.6 to 245.5 ps). The stand-in of its unit tests, whose edges come from transmission lines and switched sources, then read a select past the window 4 to 6 ps early and failed two tests, as in the earlier attempt at a fiftieth. The cap became a deck parameter, step_fraction, and the unit tests set it to a hundredth, where the stand-in's edges are placed within the tests' tolerances.

Extraction in the layout target stopped the LVS fault's build
   The cross_drain_swapped fault rebuilds the layout with ``make layout``. With the extraction and the finger merge in that target, ``signoff extract`` refused the faulty layout and the build stopped before signoff's own LVS could fail it. The extraction and the merge now have their own target, extraction, on which the sign-off targets depend.

signoff extract wrote the project's netlist once it was named
   Once div2a's cell carried the extracted key, ``signoff extract`` wrote that netlist in place of Magic's, so the merge would have read its own output, or failed on a clean clone. The analog configuration names the merged netlist through the variable merged, and the extraction target clears it (-D merged=) to get Magic's netlist.

A stale merged netlist would have passed
   signoff compares the project's own netlist with the schematic, never with the layout, so a merged netlist left from an older layout would have been simulated without complaint. The extraction target and the merge script both delete the old file before writing it.

Merged dummies keep slightly less sidewall
   The kit's models take the width off a perimeter but leave a zero perimeter at zero. A merged group of dummy fingers in which some finger had a zero perimeter therefore keeps about 4 um, 0.13 fF, less sidewall on each of the six tail nets. Every figure of the stage bench at tt and ss_hot printed the same from both netlists, and the first edge moved by 0.01 to 0.11 ps. It was left as it is.

q3 alternated the divide-by-4 output periods
   In the divide-by-4 mode the deselected pair's common source floated at 1.22 V at tt (1.04 V at ss_hot), where the sense device with the high gate still conducted from the loads, and q3's edges, which land near the mux output's falling crossing, kicked it through the pair's gate-drain overlap. The rising edges of out alternated by 2.17 ps at tt, 5.07 ps at ss_hot, 0.98 ps at ss_cold and 1.58 ps at ff_cold (divide at 2.0 GHz, 200 mVpp). The first attempt, LVT pfets on the low select that hold each deselected common source up, left 0.306 ps at tt, because the overlap kick remained. The second added half-width neutralisers with source and drain on the opposite output, 0.024 ps at tt but 0.379 ps at ss_hot, because with its gate at vdd and its output low a neutraliser's channel inverts and its load no longer stands for the sense device's. The third, kept, mirrors input b onto the opposite outputs with full-size devices whose sources sit on vdd: 0.019, 0.164, 0.233 and 0.087 ps at tt, ss_hot, ss_cold and ff_cold. At ss_cold the hold pfet is weak and the common source sits 0.37 V under vdd, where the mirror's sources no longer match it, so that corner keeps the least margin.

The hold pfets slowed the change-over
   The hold pfets load selp and seln, so the change-over from q2's fall to the select's crossing grew by 14 ps at tt and 19 ps at ss_hot (314.8 ps against the 0.5 ns window), and the shortest pulse of out at a mode change fell by about 0.016 of 2/fin (0.852 at tt).

A loose step cap read a false alternation
   At a cap of 0.05 of an input period the divide bench read 2.65 ps of alternation at ff_cold, and at 0.1 it read 9.4 ps at 0.5 GHz, where 0.02 gave 0.087 and 0.123 ps. So the divide-by-4 mode keeps 0.02. With div8 high the rows read only the count and the supply current, which held within 0.02% at 0.05, and only the datasheet's alternation run (make alternation-div8) uses 0.02 there.

The first counted edge found twice
   At a cap of 0.1 of an input period with div8 high, meas placed the first edge a little before the settle time, inside the step that spans it, and the first search from it found the same edge again, so the bench counted no correct cycle. Each search now starts half an input period after the first edge.

Three tones together did not superpose
   Applied at once, the three 20 mVpp tones changed each tone's figure. At ff_cold the prescaler's TIE at 1, 10 and 50 MHz fell from 0.381, 0.369 and 0.675 ps (one tone a run) to 0.258, 0.297 and 0.604 ps, and the worst ratio from 0.243 to 0.212. At ss_cold the reference's fell from 19.0 to 17.6 ps, and a single 10 MHz tone at 60 mVpp read 51.6 ps where a linear reference would read 57.1 ps. At tt and ss_hot every figure stayed within 3 to 4%, and the run cost 0.63 of the three single-tone runs, but a row that read easier at ff_cold would be an eased gate. The row keeps one tone a run. The bench still applies the three together when ftone is 0, for development runs.

A .if in the deck lost the PDK's parameters
   The first deck with the divide-by-8 reference chose its third flip-flop with .if, and ngspice then found the PDK's parameters undefined (crdlm1 among them) and stopped. The third flip-flop is now switched in and out with a 1 Ohm and a 1 TOhm resistor set by ratio.

A first crossing just before the settle refused a good run
   With div8 high at ss_hot and a 10 MHz tone, an output edge at 200.006 ns made the first delay read -5.9 ps, and the bench refused the run, although its 27 edges lay 16.000 ns apart within 1.3 ps. A first crossing within a tenth of an input period before the settle is now taken as one at the start and skipped, and the rerun gave a ratio of 0.0978. No stand-in reproduces the case, because ngspice skipped the crossing there, so it has no unit test.

The same edge found twice under the coarser step
   The first clean-clone run of .ci/run with the mode_change step cap at a twentieth of an input period gave no settle figure at ss_hot: changes 4 and 12, into divide-by-8, read as never settled. meas interpolates a crossing inside the step that spans it, and that step may start before the search's from=, so a search that started 1 ps after the last rising edge found the same edge again and the collection of edges stopped after one. Each search of the bench now starts one step cap after the last edge. No stand-in reproduces the case, because the stand-in runs at a hundredth of an input period.

A row parameter that the deck used only inside expressions
   The first run of make alternation-div8 stopped before simulating, because signoff refuses a parameter that a deck never uses as {fine}, and the divide bench used fine only inside the step cap's expression. The deck now also passes it on as a parameter of its own.

Two make targets extracted div2a at once
   make supply-jitter-divide8 and make datasheet-runs, started together, both ran the extraction target, and the second extraction stopped on the first one's signoff folder ("another run is using"). Run such targets one after another, or run the second one's signoff sim commands once the extraction is in place. Deleting and rewriting the merged netlist while the other target's runs read it would also have broken them.
