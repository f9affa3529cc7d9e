Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that was made. Figures are from the schematic.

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
