Divide-by-8 mode
================

Isspra divides by 8 while its div8 input is high and by 4 while it is low. A third CML divide-by-2 stage (div2c, a second instance of div2b) is clocked by div2b's outputs q2 and runs in both modes. A CML 2:1 mux in front of the converter passes q2 or div2c's output q3, and a select block retimes div8 on q3 so that the mux changes over only where q2 and q3 are both low. Every figure on this page comes from ``signoff sim`` runs of 2026-12-21 on the schematic, with div2a extracted and the other blocks as schematics with their wire loads.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - div8
     - input
     - static CMOS on vdd, high for divide-by-8, and it can change at any time while the prescaler runs

Modes
-----

.. list-table::
   :header-rows: 1

   * - div8
     - out
     - Supply current at 2.0 GHz, tt
     - Run
   * - low
     - fin/4
     - 3.60 mA
     - divide bench, ratio 4, tt, 2.0 GHz, 200 mVpp
   * - high
     - fin/8
     - 3.53 mA
     - divide bench, ratio 8, tt, 2.0 GHz, 200 mVpp

div2c and the select run in both modes, so both modes draw nearly the same current. The divide-by-8 path adds 0.70 mA to the 2.90 mA of the divide-by-4 prescaler, and at ff_cold the whole prescaler draws 4.03 mA at 2.0 GHz with div8 low (divide bench, ratio 4). The mux hands the converter the swing and common mode of div2b's loads in either mode, and out's duty cycle with div8 high at 1.6 GHz reads 50.4% at ss_cold (duty bench, ratio 8, no mismatch) and 50.9 to 51.1% at ff_cold (two mismatch samples).

Note that div2c runs in the divide-by-4 mode too, and q3 reaches the mux output through the select device that is off. Successive rising edges of out then lie 2001.7 and 1998.2 ps apart in turn at tt and 2.0 GHz (divide bench, ratio 4), a pattern at half the output frequency. In the divide-by-8 mode the periods agree within 0.7 ps.

The mux adds a CML stage in front of the converter in both modes. Under a 20 mVpp supply tone of 10 MHz at tt and 0.5 GHz in, with div8 low, out's time-interval error at the tone is 2.39 ps against 5.27 ps for the standard-cell reference (ratio 0.45), and the CML path's share, read at the mux output, is 0.27 ps (supply_jitter bench).

When a change takes effect
--------------------------

The select's first latch is transparent while q3 is low and closes when q3 rises. A flip-flop behind it passes its decision to the mux select just after the next falling edge of q3. q3 falls just after a falling edge of q2, so the mux changes over early in the half period of q2 in which both of its inputs are low, and out keeps its low level through the change. The first pulse of the new mode is then shorter than a divide-by-4 half period only by div2c's delay.

You can drive div8 from any logic on the same supply with no timing relation to the input clock. A change is taken at the next rising edge of q3 and reaches the mux just after the falling edge of q3 that follows, so every later edge of out keeps the new ratio after about two periods of the divide-by-8 output (8/fin), as the table below shows.

The mode_change bench runs the whole circuit at 2.0 GHz and 200 mVpp and toggles div8 sixteen times, each direction at eight phases spread over a q3 period. It prints the shortest high or low pulse of out over the divide-by-4 half period 2/fin, the most divide-by-8 output periods from a change until every later edge keeps the new ratio, and the longest delay from q2's falling crossing to the crossing of the mux select.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shortest pulse over 2/fin
     - Settle (periods of 8/fin)
     - q2 to select (ps)
   * - tt
     - 0.837
     - 1.97
     - 243
   * - ss_hot
     - 0.842
     - 2.02
     - 294
   * - ss_cold
     - 0.870
     - 2.12
     - 254
   * - ff_cold
     - 0.854
     - 2.07
     - 203

Metastability
-------------

A div8 edge that reaches the first latch as it closes leaves it near balance. The latch then holds while the flip-flop's master tracks it, so it has half a q3 period (2 ns at 2.0 GHz in) to resolve before the master closes. ``make metastability`` bisects the time of a rising div8 edge against a rising edge of q3 at ss_hot until the latch is balanced. It prints the longest time the latch took after closing to reach half its swing, the last bracket of the search, and the shortest pulse of out in every run of the search.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Run
   * - Resolution time of the first latch, longest
     - 1026 ps
     - make metastability, ss_hot, 2.0 GHz, 200 mVpp
   * - Regeneration time constant, a fit of the resolution time against the log of the offset
     - 73 ps
     - make metastability, steps 6 to 16
   * - Last bracket of the search
     - 0.14 fs
     - make metastability
   * - Shortest pulse of out over 2/fin, every run of the search
     - 0.975
     - make metastability

The latch balances when the bench's source starts its edge 182.7 ps before q3's crossing. That includes the source's 50 ps ramp, the kit inverter that drives div8 and the select's own inverter. Each halving of the offset added about 50 ps to the resolution time, until the last five steps, at offsets under 1 fs, repeated the same two runs (983 and 1026 ps). That is where the simulator's time resolution ends the search. The latch then still resolves about 1 ns, or 13 time constants, before the master closes, and out carried no pulse shorter than 0.975 of a half period in any run. Note that the search raises div8 only, so it covers the change into the divide-by-8 mode.

Start-up with div8 high
-----------------------

With div8 high from power-up, the prescaler starts in the divide-by-8 mode. ``make startup-div8`` runs the start-up bench with div8 driven high through a kit inverter on the ramping supply. The settle time runs from the supply's 90% point to the last exit of the replica swing from its 2% band, and it counts only when 8 divide-by-8 output cycles after it are correct.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle time (ns)
     - Run
   * - tt
     - 133
     - startup bench, ratio 8 (make startup-div8)
   * - ss_hot
     - 193
     - startup bench, ratio 8 (make startup-div8)
   * - ss_cold
     - 171
     - startup bench, ratio 8 (make startup-div8)
   * - ff_cold
     - 119
     - startup bench, ratio 8 (make startup-div8)
