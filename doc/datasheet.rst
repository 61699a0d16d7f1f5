SG13G2 clock PLL datasheet
==========================

The PLL multiplies a 48 MHz reference by N = 24, 28 or 32 to 1.152, 1.344 or 1.536 GHz for the chip's clock tree. It is an integer-N charge-pump loop with a tri-state detector, a trimmed current-steering pump and a passive second-order filter. The oscillator is a four-stage npn13G2 CML ring with 32 bands, which runs directly at the output frequency on its own 1.8 V rail. A pulse-refreshed sg13_hv source follower makes that rail from 3.3 V. The follower's gate is held on 4 pF of cap_cmim and refreshed from the ΔVbe bias cell for about 3 ns once per reference cycle, on the reference's falling edge, so between refreshes the follower's gate is isolated from the bias cell and its supply.

The IP has two parts, which you place side by side and connect as in the table of connections below:

* ``pll_core``, the analog core (``spice/pll_core.spice`` and the block cells in ``spice/``), with the ring drawn in ``layout/pll_ring.py``;
* ``pll_ctrl``, the controller in synthesisable SystemVerilog (``rtl/``), clocked by the reference and by the ring divided by 4. It starts the bias cell and the regulator, picks the band, trims the pump current to the measured ring gain, watches lock and the reference, and holds every code through a reference dropout.

The ring is drawn, and the other blocks of ``pll_core`` are schematics with estimated wire loads. ``pll_ctrl`` has been taken through the kit's stock OpenROAD flow to a routed layout (see Results and the Controller note, section Place and route). Each figure names its run and its view. Most come from the CI run named under Results, and the others name their own runs.

Supplies and clocks
-------------------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Supply or clock
     - Value
     - Use
   * - vdd33
     - 3.3 V ± 5 %
     - bias cell, regulator and, through the 1.8 V rail, the ring, the CML divider and the converters' input stages
   * - vdd
     - 1.2 V ± 5 %
     - detector, pump, divide-by-M, converters' outputs, output buffer, the regulator's refresh logic and rail_ok, and the controller
   * - vss
     - 0 V
     - common ground
   * - ref
     - 48 MHz, 1.2 V CMOS
     - reference, also ref_clk of the controller. Its duty cycle may lie anywhere from 40 to 60 %.
   * - cnt_clk
     - 288 to 384 MHz in lock, up to about 660 MHz in the band search
     - ring divided by 4, made by ``pll_core``, second clock of the controller
   * - clk_out
     - 1.152, 1.344 or 1.536 GHz
     - output into the clock tree

The IP holds the rail's own decoupling (20 pF of cap_cmim) and the regulator's hold capacitor, but no decoupling on vdd33 or vdd. The temperature range is -40 to 85 °C.

Pins of pll_core
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Direction
     - Function
   * - vdd33, vdd, vss
     - supply
     - 3.3 V, 1.2 V and ground
   * - ref
     - in
     - 48 MHz reference
   * - bias_en
     - in
     - enables the bias cell
   * - reg_en, reg_fast
     - in
     - enable the regulator. While reg_fast is high the refresh switch stays closed.
   * - pump_en, rst
     - in
     - enable the pump, and hold the detector in reset
   * - force1, force0
     - in
     - 00 releases the control voltage. 01, 10 and 11 force it to V_lo, V_mid and V_hi (0.35, 0.575 and 0.80 V).
   * - trim4 to trim0
     - in
     - pump current, 2.5 µA a step, codes 1 to 31
   * - band4 to band0
     - in
     - ring band, code 0 the fastest and 31 the slowest
   * - sel1, sel0
     - in
     - divide-by-M: 00 for M = 6 (N = 24), 01 for 7 (N = 28), 10 for 8 (N = 32)
   * - sync
     - in
     - holds the divide-by-M. After it falls, the next reference edge releases it in phase.
   * - out_en
     - in
     - gates clk_out without a runt pulse. clk_out stops low.
   * - clk_out
     - out
     - output clock, 1.2 V CMOS, for a load of 200 fF
   * - cnt_clk
     - out
     - ring divided by 4
   * - div_clk
     - out
     - ring divided by N, the detector's feedback input, for observation
   * - early, late
     - out
     - lock window flags: early when the divider lags the reference by more than the window, late when it leads by more. The window is 0.25 to 0.55 ns over the corners (model bench).
   * - ref_lost
     - out
     - high when no reference edge has come for 16.6 to 25.5 ns over the corners (detector bench). It resets the detector and stops the pump.
   * - rail_ok
     - out
     - the ring rail is within 5 % of its setpoint
   * - vctrl
     - analog
     - control voltage, for observation only. Any load on it adds to the filter's C2.

Every logic pin is 1.2 V CMOS. The code pins (trim, band, sel, force) are static levels while the loop runs.

Connections
-----------

You connect the two parts as follows, and bring por_n, the register bus and the status outputs of ``pll_ctrl`` to the chip.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - pll_ctrl
     - pll_core
     - Note
   * - ref_clk
     - ref
     - the same reference net
   * - cnt_clk
     - cnt_clk
     -
   * - rail_ok, early, late, ref_lost
     - rail_ok, early, late, ref_lost
     - synchronised inside pll_ctrl
   * - bias_en, reg_en, reg_fast, pump_en, rst
     - the pins of the same names
     -
   * - force_level[1:0]
     - force1, force0
     -
   * - trim[4:0], band[4:0]
     - trim4 to trim0, band4 to band0
     - bit 4 is the MSB
   * - div_sel[1:0]
     - sel1, sel0
     -
   * - div_sync
     - sync
     -
   * - out_en
     - out_en
     -

Ports of pll_ctrl
-----------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - Port
     - Dir
     - Function
   * - ref_clk, cnt_clk
     - in
     - the two clocks (see above). cnt_clk keeps running while the reference is away.
   * - por_n
     - in
     - power-on reset, active low, asynchronous. Every output is defined while por_n is low.
   * - addr[3:0], wdata[7:0], we
     - in
     - register bus, sampled on the rising edge of ref_clk
   * - rdata[7:0]
     - out
     - read data, combinational from addr
   * - locked, cal_fail
     - out
     - lock and calibration failure, also in STATUS
   * - to pll_core
     - out
     - the outputs of the table of connections

For timing analysis, ref_clk and cnt_clk are asynchronous. Every crossing between them is bounded by a maximum delay without a hold check, and the 12-bit count bus may take up to one ref_clk period. The constraints of the routed controller are in ``flow/pll_ctrl.sdc``, and the Controller note, sections Clock crossings and Place and route, gives their reasons.

Registers
---------

The bus is synchronous to ref_clk. A write takes effect on the rising edge with we high, and you can read a register in the same cycle as you set addr. The Controller note, section Registers, gives every bit.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 10 48

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x0
     - RATIO
     - read, write
     - 2
     - bits 1:0: 0 for N = 24, 1 for N = 28, 2 for N = 32 (3 is stored as 2). Every write starts a calibration.
   * - 0x1
     - COMMAND
     - write
     - 0
     - bit 0 written as 1 starts a calibration
   * - 0x2
     - GAIN
     - read, write
     - 185
     - trim constant K of the pump code
   * - 0x3
     - STATUS
     - read, bit 4 write 1 to clear
     - 0
     - bit 0 locked, 1 calibration failed, 2 rail time-out, 3 reference lost now, 4 a dropout was handled, 5 calibrating, 6 out_en
   * - 0x4
     - FAILURE
     - read
     - 0
     - bits 4:0, the causes of the last calibration's failure
   * - 0x5, 0x6
     - BAND, TRIM
     - read
     - 16, 18
     - band and pump code in use
   * - 0x7
     - PHASE
     - read
     - 0
     - sequencer phase
   * - 0x8 to 0xD
     - BAND_COUNT, LOW_COUNT, HIGH_COUNT
     - read
     - 0
     - 12-bit counts of cnt_clk: the kept band over 16 cycles, and V_lo and V_hi over 64 cycles, low byte first
   * - 0xE, 0xF
     -
     - read
     - 0
     - read as 0

Operation
---------

Power-up
^^^^^^^^

You apply both supplies and the reference with por_n low, and then release por_n. The controller holds div_sync high for 4 more cycles, because the divider's arm flop powers up at random, and then raises bias_en and reg_en with reg_fast high. rail_ok rises once the rail has stayed above about 1.716 V for about 0.5 µs, 0.67 to 1.45 µs after reg_en (regulator bench at the three corners, schematics). The controller waits a further 0.5 µs and then lowers reg_fast, so that the refresh pulses hold the rail from then on. If rail_ok does not come within 256 cycles (5.3 µs), STATUS bit 2 is set and the sequence goes on. A 3.3 V supply that comes late is therefore followed by a full start once rail_ok rises.

The RATIO register selects N. A write before the calibration starts is taken by it, and you can leave the reset value for N = 32.

Supply ramps and orders
^^^^^^^^^^^^^^^^^^^^^^^

rail_ok means that the rail is above a threshold of about 1.716 V, which is 0.953 of the 1.8 V setpoint and 0.960 to 0.976 of the settled rail over the corners (hand-run deck of the regulator bench's cells). The threshold is a copy of the setpoint current in an rppd resistor, which holds its value down to about 2 V of vdd33, while the rail needs about 2.9 V. Without that current, or without enough vdd33 to bias the comparator, rail_ok reads low. The table gives the ramps and orders that the IP accepts and the run that shows each.

.. list-table:: Supply ramps and orders
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Behaviour
     - Run
   * - vdd and the reference up, then vdd33 as a step
     - full start from rail_ok, which comes 0.67 to 1.45 µs after reg_en
     - regulator and model benches at the three corners; logic bench case ``cold_32``
   * - vdd33 ramped from 0 over 50 µs, vdd up, bias_en, reg_en and reg_fast high
     - rail_ok rises at vdd33 = 2.79 to 2.99 V, with the rail at 0.956 or more of its settled value while rail_ok is high
     - ``powerup`` bench row ``rail_ok_supply_ramp`` at every corner, schematics
   * - vdd33 ramped from 0 to 3.3 V over 200 µs with the controller out of reset
     - the rail time-out starts calibrations on a dead ring, and a full start follows rail_ok's rise, ending in the band and trim of a step start
     - logic bench case ``supply_ramp_200us`` (loop model at tt)
   * - vdd33 later than the rail time-out of 5.3 µs
     - STATUS bit 2 is set, and a full start follows rail_ok
     - logic bench cases ``supply_late`` and ``supply_timeout``
   * - vdd33 dropping out after lock
     - rail_ok falls, out_en falls, and the start is repeated
     - logic bench case ``supply_dip``
   * - a 100 ns low pulse on bias_en or reg_en with the rail up
     - rail_ok stays low until the rail is back within 5 %
     - ``powerup`` bench rows ``rail_ok_bias_restart`` and ``rail_ok_reg_restart`` at every corner, schematics

vdd must be up before por_n is released. A vdd33 ramp slower than 200 µs and a vdd that ramps while the controller runs have not been simulated. After a bias_en pulse at the slow corner, the bias cell's ring-reference filter stays unbypassed, so the ring's tail current settles through its 2.4 µs filter (see the pending list).

Calibration
^^^^^^^^^^^

With vctrl forced to V_mid and the pump off, the controller counts cnt_clk over 16 reference cycles in each step of a binary search over the 32 bands, counts the neighbouring band once more, and keeps the band whose count is nearer 16·M. It then forces V_lo and V_hi, counts over 64 cycles at each, and sets the pump code to trim = round(K·M/ΔC), where ΔC is the difference of the two counts and K is the GAIN register. The code keeps Icp·Kv/N nearly constant, so the bandwidth and phase margin hold over process and temperature. The calibration takes about 6.5 µs. A count of zero is retried. A count that reads zero on all four attempts, a search that ends at band 0 or 31 with the output outside it, a ΔC of zero or less, or a code outside 1 to 31 sets cal_fail and a FAILURE bit, and the loop is still released with a legal code (Controller note, section Pump code).

Lock
^^^^

The controller then releases vctrl from V_mid, raises pump_en, restarts the divider on a reference edge and releases the detector half a period later. locked rises after 32 reference cycles in a row inside the detector's lock window, and out_en rises on the next cycle. clk_out therefore starts only after lock and always with a whole pulse. Lock comes at most 9.812 µs after the rise of reg_en, against 12 µs (loop model, worst of the three ratios and corners).

A write to RATIO or to COMMAND bit 0 starts a new calibration with out_en low, so clk_out stops until the loop has locked at the new ratio. The same happens after 1024 reference cycles out of lock, and when rail_ok falls. out_en falls on the reference edge after the request, and band, force and div_sel move two reference cycles later, so that the output gate has closed before the ring leaves its band. In the gating bench (extracted ring, pll_outbuf into 200 fF, N = 24 and 32), the shortest clk_out period around such a stop was at least 0.9995 of the period before it at every corner (row output_gate_period).

Dropout and relock
^^^^^^^^^^^^^^^^^^

When the reference stops, the detector raises ref_lost 16.6 to 25.5 ns after its last edge and tri-states the pump by itself. The controller, from cnt_clk, then holds the detector in reset and the divider at its preset, and every code stays as it was. out_en stays high, so clk_out runs on at the frequency that vctrl holds. The divider edge that comes in place of the first missing reference edge starts a down pulse that lasts until ref_lost stops the pump. In the loop model at tt and N = 32 (the model's lock plot below), vctrl falls by 0.16 V and recovers within about 0.1 µs while the filter shares that charge. clk_out runs up to 6 % slow for that time and then about 0.4 % slow until the reference returns.

When the reference returns, ref_lost falls at its first edge, the controller restarts the divider on a reference edge and releases the detector, and the loop relocks without a calibration. After a 2 µs dropout the loop locks at most 1.812 µs after the first returning edge, against 2 µs, with no code changed (loop model, worst of the three ratios and corners). If the reference stays away for 3072 cnt_clk periods (8.0 µs at N = 32, 10.7 µs at N = 24), the controller raises reg_fast so that the bias cell holds the follower's gate, and lowers it again once the reference is back. A dropout during a calibration restarts the calibration from the band search when the reference returns.

Output
^^^^^^

clk_out is a 1.2 V CMOS clock from an inverter chain sized for 200 fF of clock-tree load. It runs at N times the reference while locked and stays low while out_en is low. The note Programmable divider and output buffer gives its edges and duty cycle from a development testbench at tt.

What the IP needs around it
---------------------------

* A 48 MHz reference on a 1.2 V CMOS net, with a duty cycle of 40 to 60 %. Both its edges are used: the rising edge by the detector, the falling edge for the regulator's refresh.
* Supplies within ± 5 %, decoupled by the chip. The supply-ripple row below was measured with vdd33 fed through about 2 Ω. A source impedance higher than that has not been simulated.
* A clock tree whose input loads clk_out with about 200 fF.
* por_n held low until vdd is up, and the register bus on ref_clk. vdd33 may come later, because the controller waits for rail_ok.
* No load on vctrl other than a probe for observation.

Results
-------

The figures in the tables below come from the CI run of 8384f33 on a clean clone (``.ci/run``, which builds everything and runs ``signoff run`` on each configuration in ``signoff/``), unless a row names another run. The run took 1573 s, and no deck in it had to run twice. The run of b542f71 before it gave the same figures except the supply bench's, whose probe deck now holds the driver levels through its operating point. For the PLL it ended SIGNOFF OPEN, with 46 of its 48 spec items passed and all three planted faults caught. The open items are the rows pump_pulsed_match and pump_static_error, and each stands on the pending list (``signoff/pending``). The stretch row random_jitter_stretch is reported beside them and is met at slow only. For the drawn ring the run ended SIGNOFF PASS. The corners are tt (27 °C, 1.2 and 3.3 V), slow (ss, 85 °C, 1.14 and 3.135 V) and fast (ff, -40 °C, 1.26 and 3.465 V), with the kit's worst-case resistor, capacitor and HBT corners at slow and its best-case ones at fast.

The last two columns name the bench and the view of each figure:

* extracted ring: the drawn ring after extraction, with the other blocks as schematics with estimated wire loads;
* schematic: the blocks' schematics with estimated wire loads;
* model: the C++ loop model with the Verilated controller, with parameters that the model bench measured at that corner on the extracted ring and the block schematics;
* fitted oscillator: the settling run of the loop bench, with the bias cell, regulator, detector, pump and filter as schematics and the ring and dividers as one oscillator fitted to the extracted ring at that corner;
* RTL: the controller's RTL around the loop model (Verilator) on the project's own parameter estimate at tt, and in Icarus for the reset test;
* routed layout: the controller after the kit's stock OpenROAD flow, timed with the parasitics that the flow extracted.

A row that the specification judges at tt alone leaves slow and fast empty, and each slack of the flow stands under the Liberty corner that it was timed at. The loop bench also prints the power at slow (25.73 mW) and fast (26.80 mW).

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 18 27 7 7 7 11 10 13

   * - Row
     - Figure
     - tt
     - slow
     - fast
     - Limit
     - Bench
     - View
   * - ring_reach_drawn
     - Fastest band at V_hi, ring's own configuration (MHz)
     - 2361.5
     - 1967.0
     - 2897.2
     - at least 1536
     - ring (ring's configuration)
     - extracted ring
   * - output_coverage_low
     - Slowest band at V_lo (MHz)
     - 876.6
     - 740.9
     - 1042.7
     - at most 1152
     - ring
     - extracted ring
   * - output_coverage_high
     - Fastest band at V_hi (MHz)
     - 2365.0
     - 1973.0
     - 2899.7
     - at least 1536
     - ring
     - extracted ring
   * - band_overlap
     - Smallest overlap of adjacent bands (%)
     - 72.4
     - 67.2
     - 79.3
     - at least 15
     - ring
     - extracted ring
   * - lock_over_temperature
     - Drift headroom of the picked bands from -40 to 85 °C (%)
     - 4.41
     - 4.78
     - 4.16
     - at least 0
     - ring
     - extracted ring
   * - cold_lock
     - reg_en to lock, worst of N (µs)
     - 9.500
     - 9.812
     - 9.167
     - at most 12
     - model
     - model
   * - relock
     - Relock after a 2 µs dropout, worst of N (µs)
     - 1.646
     - 1.812
     - 1.667
     - at most 2
     - model
     - model
   * - relock_codes_held
     - Codes changed from the dropout to relock
     - 0
     - 0
     - 0
     - 0
     - model
     - model
   * - bandwidth_min
     - Closed-loop bandwidth, lowest over N (MHz)
     - 2.081
     - 2.121
     - 2.092
     - at least 1.5
     - model
     - model
   * - bandwidth_max
     - Closed-loop bandwidth, highest over N (MHz)
     - 2.188
     - 2.241
     - 2.252
     - at most 3.5
     - model
     - model
   * - phase_margin
     - Phase margin, lowest over N (°)
     - 57.16
     - 58.22
     - 55.00
     - at least 50
     - model
     - model
   * - random_jitter
     - Random jitter estimate, rms from 10 kHz to 20 MHz, worst of N (ps)
     - 6.08
     - 5.85
     - 6.16
     - at most 8, not met
     - model
     - model
   * - random_jitter_stretch
     - The same against the stretch goal (ps)
     - 6.08
     - 5.85
     - 6.16
     - at most 6, not met
     - model
     - model
   * - supply_ripple_jitter
     - Period jitter pk-pk, 30 mV of 10 MHz on vdd33 (ps)
     - 0.1727
     - 0.1513
     - 0.2263
     - at most 1.5
     - supply
     - extracted ring
   * - reference_spur
     - Worst sideband over harmonics 1 to 5 and V_lo, V_mid and V_hi (dBc)
     - -66.56
     - -64.50
     - -69.12
     - at most -35
     - spur
     - extracted ring
   * - reference_spur_mismatch
     - The same over eight mismatch samples, worst (dBc)
     - -65.88
     -
     -
     - at most -35
     - spur
     - extracted ring
   * - power
     - Power from both supplies, locked at N = 32 (mW)
     - 26.77
     -
     -
     - at most 32 at tt
     - loop, transistor run
     - extracted ring
   * - lock_transistors_typical
     - Lock from a preset with a phase error, tt (ns)
     - 923.9
     -
     -
     - at most 1500
     - loop, settling run
     - fitted oscillator
   * - lock_transistors
     - The same at every corner (ns)
     - 923.9
     - 1236.4
     - 1194.7
     - at most 1500
     - loop, settling run
     - fitted oscillator
   * - model_agreement
     - Model against the transistor and settling runs (%)
     - 9.82
     - 5.12
     - 9.25
     - at most 20
     - loop
     - model, fitted oscillator and extracted ring
   * - logic_bench
     - Failed checks of the controller's bench
     - 0
     -
     -
     - 0
     - logic
     - RTL
   * - logic_cases
     - Cases of the controller's bench
     - 17
     -
     -
     - at least 7
     - logic
     - RTL
   * - logic_reset
     - Outputs unknown after reset (Icarus)
     - 0
     -
     -
     - 0
     - logic
     - RTL
   * - logic_route
     - Detailed-route violations of the routed controller
     - 0
     -
     -
     - 0
     - flow
     - routed layout
   * - logic_setup_slow
     - Worst setup slack, slow Liberty corner (ns)
     -
     - 0.2734
     -
     - at least 0
     - flow
     - routed layout
   * - logic_hold_slow
     - Worst hold slack, slow Liberty corner (ns)
     -
     - 0.2220
     -
     - at least 0
     - flow
     - routed layout
   * - logic_setup_fast
     - Worst setup slack, fast Liberty corner (ns)
     -
     -
     - 0.9875
     - at least 0
     - flow
     - routed layout
   * - logic_hold_fast
     - Worst hold slack, fast Liberty corner (ns)
     -
     -
     - 0.0636
     - at least 0
     - flow
     - routed layout

The drawn ring also has a configuration of its own (``signoff/ring.toml``). In the same CI run it showed no DRC error on the kit's deck (density and antenna rules were not run), an LVS match against ``spice/pll_ring.spice``, the ring_reach_drawn row of the table above, and its planted layout fault caught by LVS.

Random jitter is an estimate. The model bench takes it with every noise run in lock (reg_fast low and the follower's gate held), each N at the band, trim and lock voltage of the model's cold start, and the worst N is 24 at every corner. It meets 8 ps with more than 20 % margin at every corner, and the stretch row's 6 ps at slow only. About half of it is the ring's own stages (load resistors, signal pairs and tails), a sixth the V-to-I converter's tail-line diodes, and the rest the ring's tail devices, the split pair, the reference mirror, the pump, the refresh's sampled noise on the hold, the bias cell and R1. The Loop model note, section Random jitter estimate, gives the method, and the phase-noise plot under Plots shows each group at N = 24 and tt. ``doc/plots/phase_noise_shares.csv`` gives each group's share and phase noise at 100 kHz and 1 MHz and the five largest devices. The design log, section Random jitter in lock, gives the breakdown by device before the low-noise tail lines and the three design attempts that led to them.

The reference spur is met. The spur bench (see the note Reference spur) holds the bias cell, regulator, detector and pump on transistors in lock at V_lo, V_mid and V_hi, takes the filter and the V-to-I converter through their admittance on vctrl, and uses the extracted ring's gains from a short ring run. Its worst sideband lies at 48 MHz and V_lo at every corner. The vctrl path sets it, and the rail path stays 25 dB (tt), 34 dB (slow) and 19 dB (fast) below it.

The controller goes through the kit's stock OpenROAD flow (``benches/flow.py``, slow and fast Liberty corners, 5 % derate, cnt_clk constrained at 660 MHz). In the same CI run it routed with no violation and met setup and hold at both Liberty corners. The Controller note, section Place and route, gives the constraints.

The project's own rows, most of them added by the design review, are below. Their figures come from the same CI run. Every row meets its limit at every corner except pump_pulsed_match and pump_static_error, which stand on the pending list.

.. list-table:: Rows of the design review
   :header-rows: 1
   :widths: 18 27 7 7 7 11 10 13

   * - Row
     - Figure
     - tt
     - slow
     - fast
     - Limit
     - Bench
     - View
   * - ring_latch_free
     - Bands that stop at vctrl 0 V or 1.2 V
     - 0
     - 0
     - 0
     - 0
     - ring
     - extracted ring
   * - ring_gain_linearity_low
     - Local over chord gain near V_mid, lowest
     - 0.969
     - 0.949
     - 0.962
     - at least 0.9
     - ring
     - extracted ring
   * - ring_gain_linearity_high
     - Local over chord gain near V_mid, highest
     - 1.021
     - 1.023
     - 1.034
     - at most 1.1
     - ring
     - extracted ring
   * - divider_count
     - Miscounted divider edges, N = 24, 28, 32
     - 0
     - 0
     - 0
     - 0
     - divider
     - extracted ring
   * - divider_sensitivity
     - Ring swing over the smallest swing that pll_div4 divides
     - 2.58
     - 3.37
     - 2.03
     - at least 1.5
     - divider
     - extracted ring
   * - divider_restart
     - First divider edge after a restart (cnt_clk periods)
     - 0.175
     - 0.329
     - 0.828
     - at most 1
     - divider
     - extracted ring
   * - divider_lv_stress
     - Largest voltage on a thin-oxide device of the divider (V)
     - 1.2373
     - 1.2262
     - 1.2985
     - at most 1.32
     - divider
     - extracted ring
   * - detector_lock_flags
     - Lock flags raised in lock
     - 0
     - 0
     - 0
     - 0
     - detector
     - schematic
   * - detector_offset_flags
     - Flags missed at a 1 ns lead or lag
     - 0
     - 0
     - 0
     - 0
     - detector
     - schematic
   * - detector_timeout_high
     - Reference stopped high to ref_lost (ns)
     - 20.57
     - 25.26
     - 16.55
     - at most 31.25
     - detector
     - schematic
   * - detector_timeout_low
     - Reference stopped low to ref_lost (ns)
     - 20.72
     - 25.50
     - 16.68
     - at most 31.25
     - detector
     - schematic
   * - detector_timeout_duty
     - ref_lost raised at 40/60 and 60/40 duty
     - 0
     - 0
     - 0
     - 0
     - detector
     - schematic
   * - detector_reset_delay
     - Reset NAND to the flip-flops' clear, shortest (ps)
     - 300.7
     - 438.1
     - 230.1
     - at least 150
     - detector
     - schematic
   * - regulator_gate_headroom
     - vdd33 less the follower's gate (V)
     - 0.659
     - 0.458
     - 0.865
     - at least 0.3
     - regulator
     - schematic
   * - regulator_rail_error
     - Rail against 1.8 V (%)
     - 1.39
     - 2.36
     - 0.54
     - at most 5
     - regulator
     - schematic
   * - pump_match
     - DC up and down current mismatch, 0.35 to 0.80 V (%)
     - 0.84
     - 1.45
     - 0.89
     - at most 4
     - pump
     - schematic
   * - pump_off_leakage
     - Leakage into vctrl and vc1 with the pump off, at 85 °C with both supplies 5 % low and the corner's process (nA)
     - 6.685
     - 6.155
     - 6.775
     - at most 10
     - pump_leakage
     - schematic
   * - pump_pulsed_match
     - Pulsed up and down current mismatch, worst of V_lo, V_mid and V_hi (%)
     - 6.288
     - 9.8
     - 2.207
     - at most 5, not met
     - pump
     - schematic
   * - pump_static_error
     - Static phase error, worst of V_lo, V_mid and V_hi (ps)
     - 54.90
     - 11.67
     - 61.07
     - at most 30, not met
     - pump
     - schematic
   * - loop_transistor_count
     - Miscounted divider edges over ten cycles
     - 0
     - 0
     - 0
     - 0
     - loop, transistor run
     - extracted ring
   * - loop_transistor_correction
     - vctrl moves against the phase error
     - 0
     - 0
     - 0
     - 0
     - loop, transistor run
     - extracted ring
   * - loop_static_error
     - Static phase error in lock at the lock point of N = 32 (ps)
     - 2.4
     - 2.3
     - 7.4
     - at most 30
     - loop, settling run
     - fitted oscillator

loop_static_error is taken at the lock point of N = 32, near V_mid. After a calibration the lock point moves across the control window with temperature, so pump_pulsed_match and pump_static_error judge the pump at V_lo, V_mid and V_hi (design review DR-22). Their decks drive the pump from pll_pfd into pll_filter and the V-to-I's input with vc1 held at the level, so that vctrl moves on C2 within each pulse as it does in the loop. The table below gives each level.

.. list-table:: Pump driven by the detector into the filter at code 18 (pump bench, schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Up and down current at V_lo (µA)
     - 39.70, 37.28
     - 34.21, 34.56
     - 45.13, 44.88
   * - Up and down current at V_mid (µA)
     - 43.15, 41.75
     - 38.26, 38.09
     - 47.33, 47.48
   * - Up and down current at V_hi (µA)
     - 42.31, 43.74
     - 33.96, 37.48
     - 48.47, 49.56
   * - Balance offset at V_lo, V_mid and V_hi (ps)
     - 7.4, 5.7, -54.9
     - -11.7, -3.1, -10.7
     - 24.5, 10.5, -61.1

While a pulse steers one current to vctrl, the pump's dummy node keeps the other, and any droop of that node returns to vctrl at the next hand-over. With the earlier dummy node of 1 pF the up current fell at V_lo, and in the same decks its pulsed mismatch at V_lo was 25 to 34 % (``signoff sim`` of the pump bench, Design log, section Pulsed pump current at the ends of the window). The dummy node is now held on 10 pF by a follower that works over the whole window (Phase detector, charge pump and loop filter note, section Charge pump). What is left comes from the up and down switches, whose turn-on thresholds follow vctrl in opposite directions, so the hand-over leaves more up charge as vctrl rises. The balance offset is therefore worst at V_hi at tt and fast. Both rows stay on the pending list after three recorded attempts. A deck that holds vctrl with a source does not show the loop's balance (same section of the Design log). The spur bench's lock decks hold it in that way, and in the same run they balance at -52.3 ps (tt), -37.2 ps (slow) and -43.4 ps (fast) at V_lo.

pump_off_leakage judges the pump's leakage at 85 °C with both supplies 5 % low. A weak nMOS now pulls the header of the released force source to vss. Before that change, ``make crossings`` on the circuits of 598ce59 measured 106.1 nA there with the pump off at the fast process, because the header and the force source both sat at Vgs = 0 (see the page Crossings of the corners and design review DR-21). The slow corner already has those conditions. At tt and fast the pump bench of the same run gives 0.66 and 1.52 nA with the pump off.

The calibration in the model bench of the same run picked the codes below, which you can read back from BAND and TRIM. The lock voltage is the mean of vctrl in lock. At the fast corner, 1.152 GHz lies in the slowest band.

.. list-table:: Codes after calibration (model bench, model)
   :header-rows: 1
   :widths: 16 28 28 28

   * - N
     - tt: band, trim, vctrl
     - slow: band, trim, vctrl
     - fast: band, trim, vctrl
   * - 24
     - 21, 17, 0.546 V
     - 14, 21, 0.564 V
     - 31, 13, 0.567 V
   * - 28
     - 15, 18, 0.573 V
     - 9, 22, 0.598 V
     - 23, 14, 0.560 V
   * - 32
     - 10, 18, 0.558 V
     - 5, 22, 0.602 V
     - 18, 14, 0.607 V

Plots
-----

.. figure:: plots/ring_tuning.png

   Tuning curves of every band at tt (ring bench, extracted ring). The picture was drawn from the CI run of b542f71. The grey span is the control window and the dashed lines are the three outputs.

.. figure:: plots/model_lock.png

   Cold lock and relock after a 2 µs dropout (shaded) at N = 32 and tt, from the loop model with the parameters that the model bench measured at tt in the CI run of b542f71 (``pll_model PARAMS trace 32``). The ring frequency, vctrl and the phase error of each reference edge (divider late positive) are plotted, the phase error only while the pump runs. The green lines mark lock. The relock is the worse of the model's two cases, here with the divider's restart error leading.

.. figure:: plots/lock_transient.png

   Lock from a preset 1 % slow at N = 32 and tt (loop bench of the CI run of b542f71, settling run, fitted oscillator).

.. figure:: plots/phase_noise.png

   Phase noise by group at N = 24 and tt, the worst ratio, an estimate from the loop model with the noise densities that the model bench measured (model bench of the CI run of b542f71, extracted ring). The tables beside it are ``doc/plots/phase_noise.csv`` and ``doc/plots/phase_noise_shares.csv``, which ``scripts/plots.py`` writes with the plot.

.. figure:: plots/pll_ring_layout.png

   Layout of the drawn ring (``layout/pll_ring.py``), 136.8 µm by 136.8 µm, drawn from the GDS that the CI run of 598ce59 built (``scripts/layout_png.py``).

.. figure:: plots/pll_ctrl_layout.png

   Layout of the routed controller from the kit's stock flow, drawn from a run of ``benches/flow.py`` in ``build/flow`` that gave the same figures as the flow bench of the CI run of 801dbc9 (``make flow-plot``, ``scripts/layout_png.py``).

``scripts/plots.py`` draws the first four plots from a run's files (``make plots``, or ``python3 scripts/plots.py --runs DIR`` for another run), and ``scripts/layout_png.py`` draws both layouts.

Blocks
------

Each block has a note of its own under ``doc/blocks``: Bias cell and ring-rail regulator, Ring oscillator and V-to-I converter, Phase detector, charge pump and loop filter, CML divider and converters, Programmable divider and output buffer, Controller, and Loop model. The note Reference spur describes the spur bench. The design decisions and failures met on the way are in the Design log, the findings of the design review in Design review, and the runs of each block's shortest bench outside the sign-off corners in Crossings of the corners.
