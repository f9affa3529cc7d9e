Isspra datasheet
================

Isspra divides a differential 0.5 to 2.0 GHz VCO clock by 4 and returns a CMOS clock for the PLL's phase detector. The clock path is resistive-load current-mode logic (CML) on res_high_po loads: an input buffer with its own common-mode bias, two master-slave divide-by-2 stages and a self-biased complementary converter that drives a CMOS inverter. A replica-bias loop sets every CML tail so that each latch swings by the drop of the reference current across a matched resistor, so the swing holds over process, supply and temperature. Its differential clock path makes out move less with a supply tone than a divider of the PDK's standard cells does (see `Supply-induced jitter`_).

The IP comes with a real-number SystemVerilog model (model/isspra_model.sv) and a self-test counter (rtl/isspra_selftest.sv) that checks the output frequency against a reference clock.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground, also the substrate tap
   * - inp, inn
     - input
     - differential clock, AC-coupled on chip
   * - iref
     - input
     - reference current, 50 uA sunk from the pin (the pin carries the reference resistor to vdd)
   * - out
     - output
     - CMOS clock at a quarter of the input frequency

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Max
     - Unit
   * - Supply (vdd)
     - 1.62
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 125
     - C
   * - Input frequency
     - 0.5
     - 2.0
     - GHz
   * - Input amplitude, differential EMF behind 50 ohm on each side
     - 0.2
     - 1.0
     - Vpp
   * - Reference current (iref)
     - 50
     - 50
     - uA
   * - Load on out
     -
     - 50
     - fF

The rows below were signed off at 200 mVpp and 1 Vpp. The transistors divide with far less input than 200 mVpp (see the sensitivity curve), but only the two amplitudes above are covered at every corner.

Electrical characteristics
--------------------------

Each figure comes from the sign-off run named in the comment above the table, over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), and over the mismatch samples where a row has them. Min and Max span every corner and sample, and Typ is the mean at tt. The source column says what was simulated. In the whole-circuit benches div2a is its Magic extraction (capacitance only) and the other blocks are schematics with junction areas and estimated wire loads. Stretch rows gate nothing.

.. begin figures
.. end figures

Sensitivity
-----------

.. image:: isspra_sensitivity.png

The points are the sensitivity bench at each frequency (bisection from 2 to 400 mVpp to 2 mVpp, no mismatch), and the lines are the model with the parameters that its block runs fitted at the same corner. A frequency with no point did not divide at 400 mVpp.

Supply current
--------------

.. image:: isspra_supply_current.png

The points are the divide bench at tt and 200 mVpp (mean supply current over 100 output cycles into 50 fF), and the line is the model at tt.

Duty cycle
----------

.. image:: isspra_duty.png

Each point is one mismatch sample of the duty bench at 1.6 GHz and 200 mVpp into 50 fF.

Supply-induced jitter
---------------------

.. image:: isspra_supply_jitter.png

The supply_jitter bench runs Isspra and a divide-by-4 of the PDK's sky130_fd_sc_hd dfxbp_1 flip-flops in one deck at 0.5 GHz in, each on its own supply with the same 20 mVpp tone, and fits the output's time-interval error (TIE) at the tone. The flip-flops come from the PDK's SPICE netlist, which has no junction areas, so the reference is not the characterised cell. Isspra's figure is mostly the converter's delay moving with vdd. The CML path contributes under 1 ps.

Instantiating the prescaler
---------------------------

The netlist is cells/isspra_top.spice, which includes one file for each block. Instantiate it as::

    xprescaler vdd vss inp inn iref out isspra_top

Drive inp and inn directly from the VCO's differential output. The buffer's inputs are AC-coupled on chip, so the VCO's common mode does not matter. Sink 50 uA from iref with a current that tracks the PLL's bias. The pin sets the latch swing through a res_high_po resistor to vdd, so a current error of 10% moves the swing by 10%. Keep the load on out at 50 fF or less, and buffer out before a long route.

With no input, div2a free-runs and out is a rail-to-rail clock at 0.56 to 0.80 GHz (the idle bench, recorded in doc/crossings.rst). out does not stop when the VCO stops, so judge the self-test against its expected count rather than against zero.

Layout
------

.. image:: isspra_div2a_layout.png

div2a, the stage that sets the speed, is drawn by layout/isspra_div2a.tcl from the PDK's device generators. Each cross-coupled pair is common-centroid (ABBA) with dummies, and each sense pair and load pair is interdigitated with dummies. The other blocks are schematics.

Self-test
---------

The self-test counter counts out over 64 periods of a reference clock (clk_ref, 10 MHz) and raises pass when the count lies within one of the expected value. It runs in two clock domains. clk_ref starts and times the window and decides the result, and out (clk_div) clocks a 12-bit counter. The window crosses into the divided-clock domain through a two-flop synchroniser, and a done toggle comes back through another.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - reference clock, 10 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, released synchronously in each domain
   * - start
     - input
     - a rising edge starts a run when busy is low
   * - expected[11:0]
     - input
     - expected count, 16 fin / f_ref (800 at 0.5 GHz, 1600 at 1.0 GHz with a 10 MHz clk_ref)
   * - clk_div
     - input
     - Isspra's out
   * - busy
     - output
     - high from start until the result is known
   * - pass
     - output
     - the count was within one of expected, held until the next start
   * - fail
     - output
     - the count was off by two or more, overflowed, or never came back
   * - timeout
     - output
     - the divided-clock domain never reported the end of the window (clk_div stopped)
   * - overflow
     - output
     - the counter reached 4095 and saturated
   * - count[11:0]
     - output
     - the last window's count, read once busy falls

To run a test, hold rst_n low until clk_ref runs, set expected, and raise start. busy rises at the next clk_ref edge. One reference period later the divided-clock domain has been cleared and the window opens for 64 periods. The result is known within 16 periods after the window closes, when busy falls with pass or fail set. A start while busy is ignored. Each start also clears the divided-clock domain, so a run never inherits a count that a stopped clock left behind.

The counter saturates at 4095 with a sticky overflow, so an output far above the expected rate can't wrap onto the expected count. timeout is set when the done toggle does not return within 16 reference periods, which happens when clk_div has stopped.

The counter's timing is closed at a 4 ns clk_div period (1.0 GHz in). Note that with no input, out runs at 0.56 to 0.80 GHz, faster than the counter is timed for, so the count is then not defined. It will almost always fail, but the timing analysis does not exclude a pass.

Real-number model
-----------------

model/isspra_model.sv has real inputs vin (differential EMF, Vpp), fin (Hz) and vdd (V), and gives out, the supply current idd (A) and the delay from input to out (s). out toggles every DIVIDE/(2 fin) while vin lies above the sensitivity curve at fin, and it stops low below it, as the transistors stop dividing. The parameter DIVIDE sets the division (4 for Isspra), and PARAMS names a file of one corner's parameters, one name and value a line. With no file the model takes its typical set.

The sensitivity curve is div2a's least clock swing divided by what the buffer gives at f. The buffer is a small-signal gain with two poles, limited to a swing that has one pole of its own, so the clock swing is swing_max tanh(vin gain / swing_max). div2a's least clock swing falls in proportion to the detuning from its own oscillation (clock_self), rises again above it to a knee, and past the knee follows clock_floor + clock_rise / (clock_limit - f), which is unbounded at the latch's speed limit. The supply current is idd_static + idd_per_hz fin, and the delay is delay_nom + delay_slope (vdd - vdd_nom).

The model bench (benches/model.py) fits every parameter at the corner under test from block runs. The buffer is driven from 50 ohm and loaded by div2a, div2a is driven through the buffer's own load resistors and loaded by div2b and the converter, and the delays are read before and after a 50 mV supply step. It then finds the model's highest frequency that divides at 200 mVpp in Icarus and compares it with a bisection of fin on the whole circuit. The whole circuit's own highest frequency is never a parameter. The model's figures are in the table of figures (rows on the model). To refit the model at a corner, run `signoff sim signoff/isspra.toml model --corner CORNER` and pass the model_params.txt that it writes in its run folder as PARAMS.
