SG13G2 clock PLL datasheet
==========================

The PLL multiplies a 48 MHz reference by N = 24, 28 or 32 to 1.152, 1.344 or 1.536 GHz. Its four-stage npn13G2 CML ring runs on a 1.8 V rail that a pulse-refreshed sg13_hv source follower makes from 3.3 V. The follower's gate is held on 4 pF of cap_cmim and refreshed from the ΔVbe bias cell for about 3 ns once per reference cycle, on the reference's falling edge, half a period away from the detector's active edge. The loop is a third-order charge-pump loop with a passive filter of rppd and cap_cmim. This release contains the analog core (``pll_core``) on first-cut transistors. The controller that sequences start-up, picks the band and trims the pump is not part of it yet, so you drive the codes of the table below yourself.

Pins of pll_core
----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd33, vdd, vss
     - supply
     - 3.3 V, 1.2 V and ground
   * - ref
     - in
     - 48 MHz reference, 1.2 V CMOS
   * - bias_en
     - in
     - enables the bias cell
   * - reg_en, reg_fast
     - in
     - enable the regulator; reg_fast holds the refresh switch closed through start-up
   * - pump_en, rst
     - in
     - enable the pump; reset the detector
   * - force1, force0
     - in
     - 00 releases the control voltage; 01, 10 and 11 force it to 0.35, 0.575 and 0.80 V
   * - trim4 to trim0
     - in
     - pump current, 2.5 µA per step, codes 1 to 31
   * - band4 to band0
     - in
     - ring band, code 0 is the fastest, about 0.55 pF each on the drawn ring
   * - sel1, sel0
     - in
     - divide-by-M: 00 for 6 (N = 24), 01 for 7 (N = 28), 10 for 8 (N = 32)
   * - sync
     - in
     - holds the divide-by-M; after it falls, the next reference edge releases it in phase
   * - out_en
     - in
     - gates the output clock without a runt pulse
   * - clk_out
     - out
     - output clock into the clock tree, 200 fF
   * - cnt_clk, div_clk
     - out
     - ring divided by 4 and by N, for the controller's counter and detectors
   * - early, late
     - out
     - lock window flags: early when the divider lags by more than about 0.5 ns, late when it leads
   * - ref_lost
     - out
     - high when no reference edge has come for about 20 ns; it resets the detector and stops the pump
   * - rail_ok
     - out
     - the ring rail is above 0.9 of its setpoint
   * - vctrl
     - analog
     - control voltage, for observation only

Operation
---------

You start the PLL with bias_en, reg_en and reg_fast high. The rail reaches its setpoint within about 0.7 µs, and rail_ok rises about 230 ns after reg_en. You then take reg_fast low, and the refresh pulses hold the rail from then on. You pick the band whose frequency at a control voltage of 0.575 V is nearest the output, measure the ring's gain between 0.35 and 0.80 V, and set the pump code to 185·M/ΔC, where ΔC is the difference of cnt_clk counts over 64 reference cycles at the two voltages. The loop locks when pump_en is raised. These steps are what the controller will do. The loop bench does them at each corner.

Keep the reference running while the rail is in use. Without refresh pulses the follower's gate drifts by leakage, so the controller will close the refresh switch through reg_fast after about 10 µs without a reference.

Performance
-----------

.. list-table:: Main figures (CI's ``signoff run``; schematics with estimated wire loads)
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
     - Bench
   * - Ring range over all bands, 0.35 to 0.80 V
     - 0.87 to 2.35 GHz
     - 0.74 to 1.96 GHz
     - 1.04 to 2.88 GHz
     - ring, extracted layout
   * - Lock after a 1 ns reference step, N = 32
     - 1047 ns
     - 1109.7 ns
     - not met (see below)
     - loop, settling run
   * - Power from both supplies, locked, N = 32
     - 24.1 mW
     -
     -
     - loop, transistor run
   * - Rail voltage
     - 1.803 V
     - 1.794 V
     - 1.815 V
     - regulator

The README's table of results lists every row that sign-off judges. At the fast corner the whole-transistor divider chain miscounts, so the loop is not yet shown to lock there on transistors.

The ring is drawn, and every figure of a bench that holds it comes from its extracted layout with the other blocks as schematics with estimated wire loads. Random jitter, spurs and supply-ripple jitter have not been estimated yet, and the rows that need them are listed in ``signoff/pending``.

Blocks
------

Each block has a note of its own under ``doc/blocks``: the bias cell and regulator, the ring and V-to-I converter, the detector, pump and filter, the CML divider and converters, and the divide-by-M and output buffer.
