Controller
==========

``pll_ctrl`` is the PLL's control logic, written in synthesisable SystemVerilog with one module a
file in ``rtl/`` and the top in ``rtl/pll_ctrl.sv``. It brings up the bias cell and the ring-rail
regulator, picks the ring band, trims the pump current to the measured ring gain, closes the loop,
watches lock and the reference, and holds the loop through a reference dropout. Software sees it
through a small register bus.

The logic runs on two clocks. ref_clk, the 48 MHz reference, clocks the sequencer, the band search,
the trim, the lock detector and the registers. cnt_clk, the ring divided by 4 (up to about
660 MHz, see Place and route), clocks the frequency counter, the loss-of-reference hold and the long-dropout timer.
cnt_clk keeps running while the reference is away, whereas div_clk stops because div_sync holds
the divider, so the controller never uses div_clk.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 62

   * - Port
     - Dir
     - After reset
     - Function
   * - ref_clk
     - in
     -
     - 48 MHz reference, stops during a dropout
   * - cnt_clk
     - in
     -
     - ring divided by 4, keeps running during a dropout
   * - por_n
     - in
     -
     - power-on reset, active low, asynchronous
   * - rail_ok, early, late, ref_lost
     - in
     -
     - from ``pll_reg`` and ``pll_pfd``, asynchronous, synchronised inside
   * - addr[3:0], wdata[7:0], we
     - in
     -
     - register bus, sampled on the rising edge of ref_clk
   * - rdata[7:0]
     - out
     - per addr
     - read data, combinational from addr
   * - bias_en, reg_en
     - out
     - 0
     - bias cell and regulator enables
   * - reg_fast
     - out
     - 1
     - refresh switch held closed (start-up, long dropout)
   * - pump_en
     - out
     - 0
     - pump enable
   * - rst
     - out
     - 1
     - holds ``pll_pfd`` in reset
   * - force_level[1:0]
     - out
     - 00
     - forced control voltage: 00 off, 01 V_lo, 10 V_mid, 11 V_hi
   * - trim[4:0]
     - out
     - 18
     - pump code, Icp = trim × 2.5 µA
   * - band[4:0]
     - out
     - 16
     - ring band, 0 is the fastest
   * - div_sel[1:0]
     - out
     - 10
     - ratio of ``pll_divm``: 00 N = 24, 01 N = 28, 10 N = 32
   * - div_sync
     - out
     - 1
     - holds ``pll_divm`` at its preset
   * - out_en
     - out
     - 0
     - output buffer enable
   * - locked, cal_fail
     - out
     - 0
     - status, also in the status register

Every flop that reaches an output or a register is reset asynchronously by por_n, so every
output is defined while por_n is low and one ref_clk cycle after it rises. The reset is released
in each clock domain through its own two-flop synchroniser.

Start-up and calibration
------------------------

After reset the sequencer steps through the phases below. The phase number can be read from the
PHASE register. Cycles are ref_clk cycles.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - Phase
     - Name
     - Action
   * - 0
     - start
     - div_sync is high through reset and for 4 more cycles, since the divider's arm flop powers up
       at random. bias_en and reg_en then rise, with reg_fast high.
   * - 1
     - rail
     - Waits for rail_ok. After 256 cycles without it the rail time-out bit is set and the
       sequence goes on, in case only rail_ok is wrong.
   * - 2
     - rail settle
     - Waits 24 cycles (0.5 µs), then lowers reg_fast so that the refresh pulses start.
   * - 3
     - band search
     - Binary search over the 32 bands with force_level at V_mid and the pump off, starting at
       band 16. Each step settles for 4 cycles and counts cnt_clk over 16 cycles.
   * - 4
     - neighbour
     - One more count on the band next to the last trial. The band whose count is nearer the
       target is kept.
   * - 5
     - gain at V_lo
     - force_level 01, 8 cycles to settle, count over 64 cycles.
   * - 6
     - gain at V_hi
     - force_level 11, 8 cycles to settle, count over 64 cycles.
   * - 7
     - centre
     - force_level back to V_mid for 8 cycles while the pump code is computed.
   * - 8
     - run
     - force_level 00 and pump_en high, then the divider is restarted and the detector released
       (see below). out_en rises on the cycle after the first lock, and never in the first cycle
       of this phase.
   * - 9
     - pause
     - A calibration stopped by a reference dropout waits here for the reference (see Reference
       dropout).
   * - 10
     - gate
     - out_en low with every code held for 2 cycles before a recalibration (see Recalibration).

The calibration (phases 3 to 7) takes six band counts of 24 to 25 cycles, two gain counts of
76 to 77 cycles and 9 cycles of centring, about 313 cycles (6.5 µs). Each count needs 3 to 4
cycles after its window before it can be read. With rail_ok 0.4 µs after reg_en, pump_en rises
about 7.6 µs after por_n, and rst falls 3.5 cycles later. Lock is declared 32 cycles after the
phase error has entered the detector's lock window.

Counting
^^^^^^^^

The counter is 12 bits wide and built from 2-bit stages joined by registered carries, so its
longest path is one stage at cnt_clk. The ref_clk side raises run for exactly the window length.
run reaches cnt_clk through two flops, the counter clears and counts every cnt_clk edge while
run is high there, and it holds its value when run falls. It then keeps a running flag high for
8 more cnt_clk cycles, until the last carry has settled. The ref_clk side reads the 12-bit bus
only after it has seen running rise and then fall through its own two flops, at which point the
bus has been still for several cycles.

A count of zero is never used. It is retried, and so is a count whose running flag did not rise
and fall within 16 cycles after the window, or stayed high 16 cycles past the settling time
(cnt_clk not running, or stopped). After 4 attempts the
calibration stops with the count failure bit set, keeps the band and code in use at that moment,
and releases the loop.

Band search
^^^^^^^^^^^

The target is 16·M counts for a 16-cycle window, where M = 6 + div_sel is the divider's ratio
(96, 112 or 128). A higher band code adds capacitance and slows the ring, so a count above the
target keeps the trial bit set, and a count at or below it clears the bit. After five steps the
last trial and its neighbour bracket the target: the band above the trial if the trial was too
fast, the band below it if not. The neighbour is counted, and the band with the smaller distance
to the target is kept (the trial on a tie). If the last trial is band 31 and still too fast, no
neighbour exists and band 31 is kept.

Pump code
^^^^^^^^^

With ΔC the count at V_hi less the count at V_lo, each over 64 cycles, the code is

   trim = round(K·M / ΔC) = floor((2·K·M + ΔC) / (2·ΔC))

computed by restoring division, one bit a cycle, while vctrl returns to V_mid. K is the GAIN
register (185 after reset). The calibration fails, and the loop still runs, in these cases:

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Bit
     - Case
     - Code used
   * - 0
     - a count read zero on every attempt
     - band and code in use at that moment
   * - 1
     - the band is 0 or 31 and 64·M lies outside the counts at V_lo and V_hi
     - the computed code
   * - 2
     - ΔC is zero or negative
     - 31
   * - 3
     - the code rounds to 0
     - 1
   * - 4
     - the code is above 31
     - 31

The bits are the FAILURE register, and cal_fail is their OR. Both are updated when the loop is
released, so they describe the last calibration and do not change while a new one runs.

Release and lock
^^^^^^^^^^^^^^^^

When the loop is released, div_sync is raised for 2 cycles and lowered on a rising ref_clk edge.
The divider arms on the next rising edge, and rst falls on the falling edge after that, half a
period later. The first event the detector sees is then a reference edge, with the first divider
edge within about one cnt_clk period of it.

The lock detector takes one sample of early and late a cycle, through two flops each, and only
while the detector is released. locked rises after 32 samples in a row with neither flag set and
falls after 8 samples in a row with a flag set. out_en rises once at the first lock after a
calibration and stays high until the next calibration or a loss of rail_ok. A later loss of lock
clears locked but not out_en.

The lock detector declares lock 36 cycles after the release at the earliest, but the sequencer
does not rely on that. It holds out_en low in the first cycle of phase 8, in which force_level has just been
released, so out_en never rises in the cycle after a code has moved.

Recalibration
-------------

A new calibration is requested when:

* the RATIO register is written,
* bit 0 of COMMAND is written as 1,
* the loop has been released and out of lock for 1024 cycles in a row with the detector running.
  This includes a loop that never locked after its calibration.

out_en falls before any code moves. A request in phase 8 lowers out_en and enters phase 10 (gate),
where band, force_level, div_sel, the pump and the detector stay as they were for 2 cycles. The
output buffer has therefore stopped before the ring leaves the band it was locked in, and no
output period runs in the new band, where it could be up to 17 % short. The calibration then
starts from the band search, and div_sel takes the ratio that the RATIO register holds at that
point. A request in the gate phase is covered by the calibration that follows it. A request during
a calibration (phases 3 to 7) starts the band search again at once, since out_en is already low
there.

.. list-table:: Recalibration after a write to RATIO
   :header-rows: 1
   :widths: 16 84

   * - Rising edge
     - Action
   * - W
     - the register bus takes the write
   * - W + 1
     - out_en falls, phase 10, STATUS shows calibrating
   * - W + 3
     - band 16, force_level V_mid, div_sel from RATIO, pump_en low, phase 3
   * - W + 4
     - locked falls, and rst rises on the falling edge after it

A recalibration after 1024 cycles out of lock follows the same order from the cycle that ends the
count.

If rail_ok falls after the rail phase, the sequence goes back to phase 1 with out_en low, reg_fast
high and the loop open. It does the same when rail_ok rises after a rail time-out, so a late 3.3 V
supply is followed by a full calibration. Here too no code moves within 2 cycles of out_en falling,
because the rail phase and the 24 cycles of rail settling come first.

Reference dropout
-----------------

pll_pfd raises ref_lost about 20 ns after the last reference edge and turns the pump off by
itself. ref_clk has stopped, so the controller acts from cnt_clk. On the third cnt_clk edge
after ref_lost rises, a hold flop on cnt_clk forces rst and div_sync high and locked low. Every other
output is held by the stopped ref_clk flops, so the codes, pump_en and out_en do not change.

When the reference returns, ref_lost falls at its first edge. The ref_clk side sees the hold
through two flops, takes rst and div_sync over from it on its third rising edge, and
acknowledges on the fourth. The cnt_clk side then drops the hold, and once the ref_clk side sees that, it
lowers div_sync and releases rst as after a calibration. In the RTL, div_sync falls on the
seventh rising edge after the reference returns and rst falls half a period after the eighth.
The lock detector starts again from unlocked, and the 1024-cycle count of loss of lock starts
again, so a dropout never starts a calibration.

If the reference stays away for 3072 cnt_clk periods, the cnt_clk side raises reg_fast, so the
bias cell drives the follower's gate. This is 8.0 µs at N = 32, 9.1 µs at N = 28 and 10.7 µs at
N = 24. reg_fast falls on the third cnt_clk edge after ref_lost falls.

A dropout during the calibration (phases 3 to 7 and 10) invalidates the count in progress,
because the counter keeps counting while the window's end, counted on ref_clk, is delayed. When
the ref_clk side sees the hold during a calibration, it latches the dropout, stops the calibration
in phase 9 (pause) until the hold is released, and then starts the calibration again from the band
search. No count taken before the dropout is used. A dropout in phase 10 holds the codes through the
pause, so the codes still move at least 2 cycles after out_en.

Registers
---------

The bus is synchronous to ref_clk. A write takes effect on the rising edge with we high. rdata is
combinational from addr, so you can read a register in the same cycle as you set addr.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 14 50

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x0
     - RATIO
     - read, write
     - 2
     - bits 1:0 ratio code, 0 for N = 24, 1 for N = 28, 2 for N = 32. A write of 3 is stored as
       2. Every write starts a calibration.
   * - 0x1
     - COMMAND
     - write
     - 0
     - bit 0 written as 1 starts a calibration. Reads as 0.
   * - 0x2
     - GAIN
     - read, write
     - 185
     - trim constant K
   * - 0x3
     - STATUS
     - read, bit 4 write 1 to clear
     - 0
     - see the table below
   * - 0x4
     - FAILURE
     - read
     - 0
     - bits 4:0 failure causes of the last calibration (see Pump code)
   * - 0x5
     - BAND
     - read
     - 16
     - bits 4:0 band in use
   * - 0x6
     - TRIM
     - read
     - 18
     - bits 4:0 pump code in use
   * - 0x7
     - PHASE
     - read
     - 0
     - bits 3:0 sequencer phase
   * - 0x8, 0x9
     - BAND_COUNT
     - read
     - 0
     - count of the kept band over 16 cycles, bits 7:0 then bits 11:8
   * - 0xA, 0xB
     - LOW_COUNT
     - read
     - 0
     - count at V_lo over 64 cycles, bits 7:0 then bits 11:8
   * - 0xC, 0xD
     - HIGH_COUNT
     - read
     - 0
     - count at V_hi over 64 cycles, bits 7:0 then bits 11:8
   * - 0xE, 0xF
     -
     - read
     - 0
     - reads as 0

.. list-table:: STATUS bits
   :header-rows: 1
   :widths: 10 90

   * - Bit
     - Meaning
   * - 0
     - locked, as the locked port while the reference is present
   * - 1
     - calibration failed, as the cal_fail port
   * - 2
     - rail time-out in the last rail phase
   * - 3
     - reference lost now (ref_lost through two ref_clk flops)
   * - 4
     - a dropout was handled since this bit was last cleared. Write 1 to clear it.
   * - 5
     - calibrating (phases 3 to 7, 9 and 10)
   * - 6
     - out_en
   * - 7
     - 0

Timing constants
----------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Constant
     - Value
   * - div_sync pulse at start-up
     - reset plus 4 cycles
   * - rail time-out
     - 256 cycles (5.3 µs)
   * - rail settling after rail_ok
     - 24 cycles (0.5 µs)
   * - band step
     - 4 settle, 16 count
   * - gain step
     - 8 settle, 64 count
   * - attempts of one count
     - 4
   * - wait for the counter after a window
     - at most 16 cycles
   * - V_mid before release
     - 8 cycles
   * - out_en low before a recalibration moves a code
     - 2 cycles
   * - div_sync high before release
     - 2 cycles
   * - lock
     - 32 clean samples in a row
   * - loss of lock
     - 8 flagged samples in a row
   * - recalibration after loss of lock
     - 1024 cycles
   * - long dropout
     - 3072 cnt_clk periods

Clock crossings
---------------

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Signal
     - Direction
     - Crossing
   * - rail_ok, early, late, ref_lost
     - into ref_clk
     - two flops each
   * - ref_lost
     - into cnt_clk
     - two flops
   * - run
     - ref_clk to cnt_clk
     - two flops
   * - running
     - cnt_clk to ref_clk
     - two flops
   * - count bus, 12 bits
     - cnt_clk to ref_clk
     - still while read, qualified by running (handshake)
   * - hold
     - cnt_clk to ref_clk
     - two flops, and ORed into rst, div_sync and locked
   * - acknowledge
     - ref_clk to cnt_clk
     - two flops
   * - long dropout
     - cnt_clk
     - ORed into reg_fast

The OR gates at the outputs combine flops of both domains. The hand-over raises the ref_clk flop
before the cnt_clk flop is released, so rst and div_sync do not glitch. For timing analysis the
two clocks are asynchronous, and the count bus is a false path.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - File
     - Clock
     - Content
   * - ``pll_ctrl.sv``
     - both
     - top, reset and input synchronisers, output gates
   * - ``pll_sequencer.sv``
     - ref_clk
     - phases, band search, gain, recalibration and the dropout latch
   * - ``pll_count_ctrl.sv``
     - ref_clk
     - count window, read-out and retries
   * - ``pll_trim_divide.sv``
     - ref_clk
     - division for the pump code
   * - ``pll_align.sv``
     - ref_clk
     - divider restart, detector release, dropout hand-over
   * - ``pll_lock_detect.sv``
     - ref_clk
     - lock and loss of lock
   * - ``pll_regs.sv``
     - ref_clk
     - registers
   * - ``pll_freq_counter.sv``
     - cnt_clk
     - frequency counter and its running flag
   * - ``pll_dropout.sv``
     - cnt_clk
     - dropout hold and long-dropout timer
   * - ``pll_pipe_counter.sv``
     - cnt_clk
     - counter with registered carries, used by both of the above
   * - ``pll_sync.sv``
     - any
     - two-flop synchroniser

Checks
------

Run ``make lint`` to read the RTL with Verilator (``--lint-only -Wall``) and with Yosys
(``read_slang -Wextra -Wconversion``, ``proc``, ``check -assert``). Both must finish without a
warning.

Run the reset test with::

   python3 benches/logic/reset.py [FOLDER] [--seed N]

It compiles the RTL and ``benches/logic/reset_tb.sv`` with Icarus in FOLDER, or in a temporary
folder outside the repository, and refuses a folder inside the source tree other than
``build/``. The testbench holds por_n low for about 200 ns with both clocks and every input
running at random, raises it between clock edges, and one ref_clk period later counts the unknown
bits of all 31 output bits. It then reads all 16 addresses and counts the unknown bits of rdata.
The script prints the sum as ``reset_unknown_outputs`` and exits non-zero if a tool fails or the
testbench's report is missing or garbled. Its tests are in ``tests/test_logic_reset.py``. One of
them removes the reset of out_en in a copy of the RTL and expects 2 unknown bits.

.. list-table:: Results
   :header-rows: 1

   * - Check
     - Result
   * - ``make lint``
     - no warning
   * - ``reset.py``, seeds 1 and 5
     - ``reset_unknown_outputs = 0``
   * - ``python3 benches/logic.py``
     - ``failures = 0`` in 18 cases

The sequences above, the dropout cases and the failing calibrations were run in a development
testbench in Icarus with a behavioural ring, outside the repository. The self-checking logic
bench around the loop model is the project's check of them. Every one of its cases ends with the
same check on its traces: no change of band, force_level or div_sel within 2 reference cycles
after out_en falls, and no rise of out_en in the cycle after such a change (see the loop model's
note, section Logic bench). The planted fault
``tests/faults/logic_dropout_latch.patch`` removes the dropout latch of the calibration.

Place and route
---------------

The controller is taken from RTL to a routed layout by the kit's stock OpenROAD flow, with the
design configuration and constraints in ``flow/``. Run it with::

   python3 benches/flow.py

It runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`` in ``build/flow`` (or in
``$SIGNOFF_DIR`` when signoff runs it as the ``flow`` bench), reads the router's violation count,
times the routed database once at each corner in its own OpenROAD session, and prints the
figures below with its CPU seconds. It exits non-zero if the flow fails or a report it needs is
missing or cannot be read. The flow uses one core (NUM_CORES = 1) and a fixed placement seed.

Set-up
^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Frontend
     - Yosys with ``read_slang`` (SYNTH_HDL_FRONTEND = slang)
   * - Corners
     - CORNERS = slow fast, with the kit's ``sg13g2_stdcell_slow_1p08V_125C`` and
       ``sg13g2_stdcell_fast_1p32V_m40C`` Liberty, so every repair sees both
   * - Floorplan
     - 30 % core utilisation, placement density 0.5, one free site beside every cell
   * - Tracks
     - 0.48 µm vertical and 0.42 µm horizontal pitch on Metal1 to Metal5, on the cells' grid
       (``flow/make_tracks.tcl``), and a global-route layer adjustment of 0.3
   * - Clock tree
     - clusters of at most 8 sinks, because the Liberty limits fanout to 8
   * - Repair margins
     - 0.05 ns for setup and for hold
   * - Fill
     - fill cells only, no decap cells

Clocks and constraints
^^^^^^^^^^^^^^^^^^^^^^

The constraints are in ``flow/pll_ctrl.sdc``. Every cell and net is derated by 5 %, early and
late, and both clocks carry 50 ps of uncertainty.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Clock
     - Period
     - Source of the figure
   * - cnt_clk
     - 1.515 ns (660 MHz)
     - The band search holds vctrl at V_mid, so the fastest cnt_clk the controller sees is band
       0 at V_mid divided by 4. The model bench's characterisation at the fast corner, on the
       extracted ring, gives 2637.9 MHz there, which is 659.5 MHz after the ÷4.
   * - ref_clk
     - 20.833 ns (48 MHz)
     - The reference, with its high phase at 40 % of the period, since the detector accepts a
       duty cycle of 40 to 60 %. This shortens the half-cycle path into the falling-edge flop
       that drives rst.

The register bus is budgeted from ref_clk (input delay 0 to 20 % of the period). Every output
feeds an analog block as a static level, an asynchronous reset (rst) or a synchronised strobe
(div_sync), so the outputs only have to settle within a reference period.

Each crossing of the table above is bounded by ``set_max_delay -ignore_clock_latency`` and has
its hold check removed, so no crossing is left untimed:

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Paths
     - Bound
     - Why
   * - por_n, rail_ok, early, late, ref_lost into their synchronisers
     - 1.515 ns
     - one period of cnt_clk, the faster of the clocks that sample them
   * - ref_clk to cnt_clk (run, acknowledge)
     - 1.515 ns
     - one period of the two-flop synchroniser's clock
   * - cnt_clk to ref_clk (running, hold, count bus)
     - 20.833 ns
     - one ref_clk period. The count bus is read only after running has fallen through two
       ref_clk flops, and it is still for at least 2 cnt_clk cycles before running falls
   * - cnt_clk to rst, div_sync, locked, reg_fast
     - 1.515 ns
     - the dropout hold and the long-dropout flag reach these outputs while ref_clk is stopped

Figures
^^^^^^^

The script times ``6_final.odb`` with the parasitics that the flow's OpenRCX extracted
(``6_final.spef``, the kit's nominal rules) and the committed SDC, one corner in each session,
with clocks propagated. Setup slack includes reset recovery, and hold slack includes removal.
Its reports are in ``timing/`` of the run folder.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Result
     - Limit
     - Printed as
   * - route violations
     - 0
     - 0
     - ``route_violations``
   * - setup slack, slow
     - 0.2534 ns
     - at least 0
     - ``setup_slack_slow_ns``
   * - hold slack, slow
     - 0.2223 ns
     - at least 0
     - ``hold_slack_slow_ns``
   * - setup slack, fast
     - 0.9746 ns
     - at least 0
     - ``setup_slack_fast_ns``
   * - hold slack, fast
     - 0.0643 ns
     - at least 0
     - ``hold_slack_fast_ns``

The figures come from ``signoff sim signoff/pll.toml flow`` on the RTL with the gate phase
(2430 cells after routing besides the fill, 385 CPU seconds on one core), which judged the five
rows met. The detailed routing took 306 s of that, because a single violation stood from the
router's iteration 3 until it cleared in iteration 19 (counted from 0). The worst setup path at
slow runs from the run synchroniser through the counter's clear to a carry register, and the worst
hold path at fast is the pair of the ref_lost synchroniser in the cnt_clk domain. Both are in the
reports of that run, not in the repository. The slack is measured against the constraints above.
The timing checks of a digital sign-off configuration are not run on the controller.

The layout picture ``doc/plots/pll_ctrl_layout.png`` shows Metal1 to Metal5 and the top metals
of ``6_final.gds`` from that run. Make it after a flow run with ``make flow-plot``, which runs
``scripts/layout_png.py`` in KLayout on ``build/flow``, or on the file that ``CONTROLLER_GDS``
names.

The flow's ``make lvs`` fails as installed, and no gate-level simulation of the routed netlist
is run. The logic bench and the reset test check the RTL.
