Design log
==========

Each entry is a design failure met on the way to the first closed loop: what failed, its cause, and the fix. Failures inside one block are kept in that block's note under ``doc/blocks`` (section "Design log"). This page holds the loop-level ones and those met while drawing the ring. Every figure names its run. Figures before the section on the drawn ring come from schematics with estimated wire loads, and those in it from the extracted ring with the other blocks as schematics.

Behavioural loop and the swap to transistors
--------------------------------------------

The loop was first closed on behavioural blocks (``benches/dev/behavioural.spice``) and then one block after another was replaced by its transistor cell, keeping the loop locked, with ``benches/dev/loop_swap.py``. Each run holds the ring and the dividers as one behavioural oscillator at the divided frequency (480 MHz/V around 1.536 GHz at 0.611 V, code 18, N = 32), starts at that control voltage with the reference stepped 1 ns ahead of the divider, and judges lock by the definition of the loop bench.

.. list-table:: Swap runs at tt (``benches/dev/loop_swap.py``, 2 us after the step, oscillator and dividers behavioural)
   :header-rows: 1

   * - Blocks on transistors
     - Lock after the step
     - Static phase error
   * - none
     - 963.8 ns
     - -6.6 ps
   * - filter
     - 1088.8 ns
     - -6.7 ps
   * - filter, first pump
     - 1088.8 ns
     - -27.1 ps
   * - filter, first pump, detector
     - 1151.3 ns
     - 86.6 ps
   * - filter, pump, detector
     - 1130.5 ns
     - 38.8 ps
   * - filter, pump, detector, bias cell, regulator
     - 1151.3 ns
     - 53.0 ps

The swap that nearly broke the loop was the detector with the first pump. The loop locked, but with 86.6 ps of static phase error against the 100 ps of the lock definition. The cause was in the pump: both nMOS steering gates of the down branch were low together for a moment as dn began, so the pump put about 5 fC of net down charge into vctrl every cycle, worth about 110 ps at code 18 in a bench with aligned clocks. A buffer on the gate of the down dummy switch closes the gap, and the net charge fell to -0.6 fC at tt. With that pump the static error is 38.8 ps.

The ring and the dividers were not swapped one at a time in a 2 us run, because a run with the transistor ring costs about 20 s of CPU per nanosecond (see the next entry). They are swapped together in the ten-cycle transistor run of the loop bench.

Whole transistor loop is too slow for one run
---------------------------------------------

*Failure.* A 5 ns piece of the ring characterisation deck (bias, regulator, V-to-I, ring, divider and converters) took 10 to 13 s of CPU. ngspice spends about 6 ms on every Newton iteration of a deck with about 600 PSP devices, at about four iterations a time step, and the ring needs steps of 13 ps or less. The whole loop for 2.0 us is then far above the 20 CPU minutes that the plan allows. The loop bench prints its own estimate from the ten-cycle run as ``transistor_cpu_min_for_2us``: 161 minutes at tt and 155 at slow in the CI run at the end of this work.

*Fix.* The loop bench uses the specification's two-run form. The settling run keeps the bias cell, the regulator, the detector, the pump and the filter on transistors and replaces the ring and all dividers by one oscillator at the divided frequency, fitted to the ring's measured f(vctrl) in the chosen band at the bench's corner. The transistor run holds every block on transistors for ten reference cycles from the same 1 ns step and shows the divider count and the sign of the correction. Both runs go side by side.

Kit buffers for static codes cost as much as a block
----------------------------------------------------

*Failure.* The first behavioural loop took 53 s of CPU for 100 ns. Most of it went to 21 kit buffers, one for each static control pin.

*Fix.* Static pins now share one high and one low kit buffer, and only the pins that step in time (``reg_fast``, ``pump_en``) have a buffer of their own.

Operating point with the bias enabled from the start
----------------------------------------------------

*Failure.* With ``bias_en`` high at time zero, the operating point of the settling netlist failed in the diode of the replica's isolbox (``xbias.xirep``), through gmin and source stepping. The regulator bench, which raises ``en`` after the start, was not affected.

*Fix.* The loop decks use ``gmin=1e-10``. The added conductance leaks about 0.3 nA from the 4 pF hold node, 0.07 mV/us, far below anything the loop sees. The cause inside the bias cell is still open. The section on the drawn ring traces the same failure to the sparse solver's pivot threshold.

Divider restart ties its phase to the first reference edge
----------------------------------------------------------

*Failure.* ``pll_divm`` comes out of the operating point with its arm flop clear, so the first reference edge releases the counter. Moving the reference by a delay then moved the divider with it, and no phase step could be set from the reference source.

*Fix.* The transistor run gives one early reference edge that releases the divider, and starts the regular edges one period later at a delay measured in an alignment run with the pump off. The controller will pulse ``sync`` once at start-up, since on silicon the arm flop's power-up state is random.

KLU breaks the HBT transient
----------------------------

*Failure.* With ``.option klu`` the ring characterisation stopped at 1 ns with "timestep too small" in an npn13G2 of the ring (band 13, tt). The same deck ran with the default sparse solver.

*Fix.* No deck that holds the ring uses KLU. The divider bench's count and swing decks still tried KLU first until the CI runs of the static-error work, where the swing deck at N = 24 stopped on a time step too small with KLU at slow and at fast and passed on its retry; they now use the default solver from the start. The loop bench's settling run, which holds no ring, tries KLU first, because KLU halves its CPU time.

Bench CPU time over its target
------------------------------

*Failure.* Every bench that holds the ring, the bias cell and the regulator is far over the CPU time the plan gave it. In the CI run at the end of this work the ring bench took 1225 s (tt), 1365 s (slow) and 2637 s (fast) against 3 minutes, and the loop bench about 3000 s a corner against 20 minutes. The detector (125 to 142 s) and divider (100 to 137 s) benches are about twice their targets. The cause is the device count (about 10 us of CPU for each PSP evaluation, 600 to 1100 devices a deck) and, at the fast corner, runs that stop on a time step too small in the kit's npn13G2 and isolbox models and are tried again with a shunt and a shorter step.

*Fix.* Not yet. The loop bench runs its settling and transistor runs side by side, and its settling run tries KLU first, which halves it. Lighter decks for the ring sweep are the next step.

Whole-transistor divider chain miscounts at the fast corner
-----------------------------------------------------------

*Failure.* In the CI run at the end of this work, the ten-cycle transistor run at the fast corner counted 16 divider edges too many and moved the control voltage by -281 mV against a divider that lagged by 0.93 ns. Its div_clk ran at about 144 MHz (a 7 ns period) in the alignment run too, before the pump started, so the fault is in the divider chain and not in the loop. The divider bench, with a stand-in ring, divides correctly at the fast corner, and the settling run, with behavioural dividers, locks in 984.6 ns there.

*Cause.* The ring's single-ended swing at the fast corner is about 0.3 V, because its PTAT tail current falls at -40 C. The first stage of ``pll_div4`` ran its latches at 0.4 mA into 750 Ohm, and with that drive the master and the slave both toggled at every clock crossing while both clock switches conducted, so the stage ran free near 2.3 GHz (development deck with the real bias cell, regulator and ring at fast, band 18). The divider bench of that time drove the cell from an ideal 0.4 V trapezoid and passed (design review DR-13).

*Fix.* The first stage's latches run at 0.1 mA into 2.8 kOhm, with the clock switches and followers scaled down, and the divider's tail is PTAT plus CTAT over rppd. The smallest dividing swing fell to about 0.15 V, and the divider bench, now driven by the real bias cell, regulator, V-to-I converter and ring, shows a margin of 2.5 to 3.7 at every corner and at slow with -40 C (``doc/blocks/divider.rst``). A ring tail that tracks rppd was tried as well and dropped, because it raised the ring's drift from -40 to 85 C from 1.0 to 4.6 %.

After the detector, pump, regulator and filter changes of the static-error work, the crossing was run again (``signoff sim signoff/pll.toml divider --corner slow --at temp=-40`` and the same for ``ring``): the divider counts right at every ratio with a sensitivity margin of 3.073, a restart error of 0.567 cnt_clk periods and at most 1.187 V on a thin-oxide device (run again after its decks left KLU; 3.131, 0.447 and 1.187 V before), and the ring meets every ring row there (bands from 706.4 to 2103.6 MHz, drift headroom 2.96 %, no stopped band, local over chord gain 0.975 to 1.021, smallest swing in the picked bands 0.275 V). Neither needed a retry.

Loop at the fast corner after the divider fix
---------------------------------------------

In the CI run at the end of this work the loop bench at fast picked band 17 and code 14 for N = 32 and preset vctrl to 0.5358 V, 1 % slow of its lock voltage of 0.5575 V. The ten-cycle transistor run counted every edge (``transistor_count_error`` 0) and moved vctrl by +17.2 mV toward its lock voltage from an initial error of 1665 ps (``transistor_wrong_sign`` 0). The settling run locked in 965.5 ns with a static error of 19.4 ps. The model differed from the transistor run by 1.83 % and from the settling run by 11.53 % of the largest error (``model_error_pct`` 11.53). The transistor run drew 20.9 mW at this corner.

Time step too small at the fast corner
--------------------------------------

*Failure.* Decks with the ring at a 13 ps step stopped with "timestep too small" at the fast corner, each time in another npn13G2, and were retried with node shunts and shorter steps (design review DR-15).

*Cause.* The old first stage of ``pll_div4``. The ring and V-to-I converter alone ran 60 ns at 13 ps without a rejected step, and stopped within 2.4 ns once that divider was added. Once a step fails, the npn13G2 self-heating model hands NaN to ngspice's temperature limiting, and every shorter step after it fails too. Details are in the ring's block note.

*Fix.* The revised divider (previous entry). The decks now run at 13 to 16 ps without a rejected step, the benches cap their step at 15 ps, and every bench prints ``retries``.

Static phase error in lock
--------------------------

*Failure.* The settling run's static phase error was 59.5 ps at tt and 128.5 ps at slow (loop bench, ``signoff sim`` and CI), against the 30 ps that design review DR-20 asks for. At slow the final mean was beyond the lock definition's 100 ps, so the loop bench gave no lock time there.

*Cause.* The pump driven by the detector's pulses gave 40.7 uA up and 46.5 uA down at V_mid and code 18 at tt, although its DC currents match within 1 %. Open-loop charge-balance runs of the detector, pump and filter (``benches/dev/static_error.py balance``) split the error into three causes: the time-out's xor2 loaded the buffered reference and not the buffered divider (8 ps of skew at the flops), the pump's switch pairs handed the current over with a gap in which nsum sagged and was refilled from vctrl, and the regulator's one-shot loaded the reference pin with a second gate. The pump's block note gives each step with its figures.

*Fix.* The xor2 takes the two delayed copies of the reference, the pump's switches are 8 um pMOS and 6 um nMOS driven by gates with tied inputs and a buffer only on the down dummy, and the one-shot takes the inverted reference. The row ``loop_static_error`` is met at every corner: see the loop figures after the filter change below.

Zero tail at the slow corner
----------------------------

*Failure.* With the static error mended, the settling run at slow locked 1528.0 ns after the pump started (static error 37.2 ps over the last 20 cycles), over the 1500 ns of ``lock_transistors`` (loop bench, ``signoff sim`` at slow, before the filter change). The phase error still fell by about half every 400 ns at the end of the 2 us run.

*Cause.* The loop's slowest closed-loop pole sits near the filter zero 1/(R1 C1). R1 (rppd) and C1 (cap_cmim) both grow at the slow corner, to 13.3 kOhm and 44 pF in the filter's AC run, so the tail decays with about 540 ns there, and the lock definition's 25 ps band around the final mean is reached late. The same tail raised the static error read over the last 20 cycles.

*Fix.* C1 from 40 to 30 pF (three 10 pF units) and C2 from 2.5 to 1.75 pF, which keeps the filter pole 18 times above the zero. The loop model on each corner's characterisation picked these values from a sweep of C1 and C2 (lock time, phase margin and bandwidth at N = 24 and 32); the pump's block note gives the sweep. ``signoff sim`` of the loop bench after the change: lock 1298.9 ns at tt, 1215.5 ns at slow and 1340.5 ns at fast, static error 10.3, 8.0 and 14.4 ps. The model bench after the change meets every model row at every corner (phase margin 54.13 degrees at fast, the lowest).

*What it cost.* At fast the lock time rose from 944.7 to 1340.5 ns, as the model had predicted (the response now overshoots through the 25 ps band once more), and the model agrees less with the settling run: 18.31 % of the largest error against 11.58 % before the change (limit 20 %). The settling run overshoots more than the model, with a peak of 1175 against 1020 ps and an undershoot of -82 against -22 ps, so the transistor loop is less damped than the model says. A likely cause, not checked by a run: the model leaves out the detector's and pump's delays from an edge to the current, which cost phase margin. At tt the agreement is 14.49 % and at slow 4.72 %.

Controller
----------

- With every cnt_clk flip-flop on the asynchronous reset, reset recovery missed by 0.42 ns at 650 MHz in a rough timing check on the slow Liberty (Yosys, ABC and OpenSTA, not the stock flow). The counter's data flip-flops have no reset now, and the margin is 0.63 ns.
- A band step settled for 5 reference cycles instead of 4. The settle count now starts on the edge that changes the band.
- A ring that stopped in the middle of a count left the count logic waiting for ever. The wait is bounded and counts as a failed attempt.
- K times M was cut to 8 bits inside a concatenation. It was found by reading the code before the first run.
- Icarus does not accept part-selects inside ``always_comb``. The read-back uses continuous assignments.

Loop model
----------

- Verilator resets a flip-flop only on an edge of its reset. A reset synchroniser that started at 0 left the outputs random until the first clock, and the gain count came out one higher. The model now clocks both domains once with por_n low before a run starts.
- A register write set up exactly on a reference edge was lost. The bus is now set at least half a period before the edge that takes it.
- With the planted pump fault the model did not relock, and the model bench stopped because a relock figure was missing. The bench now leaves out a figure whose run did not lock, which fails its row, and prints the rest, so the fault shows in ``bandwidth_max`` (3.815 MHz at tt, model bench on a patched copy).
- The CI run after that fix still failed the fault check. In the copy of the project for the planted pump fault there is no build folder, and the model bench at fast reached its model runs before the logic bench had built the model, so it exited. The model and loop benches now build the model themselves with ``make model``, one bench at a time under a file lock.
- In that copy the model then exited in the DR-6 case at fast: with the pump current doubled, the forced V_lo and V_hi are 0.669 and 1.154 V, no band reaches 1.152 GHz between them, and the model threw an error. The case now reports no lock, which fails ``relock`` and leaves the other figures. ``signoff sim`` of the model bench at fast on the patched copy then gave ``bandwidth_max`` 3.695 MHz, over its 3.5 MHz.
- At slow the model did not relock in the DR-6 case (near V_lo at code 31), and its normal relock took 2.208 us. The model moved the detector's view of the later input by one static offset, taken at V_mid, that made the model balance where the pulsed pump does there. Near V_lo the pulsed up current at slow is 0.6 of the down current, the model's overlap charge was far from the pump's, and the offset that corrected it at V_mid left the loop about 0.56 ns late of the detector's lock window near V_lo. The detector's flags then read lock as lost, and the controller recalibrated. The model now takes the measured balance at each pump level (``pump.balance_s``) and gives the overlap the net current that puts the zero of charge there, so the flags see the true edges. The model bench then relocks in 1.688 us at every corner, the DR-6 case included.

Drawn ring
----------

- The kit's via-stack PCell draws each inner metal of a stack as a 0.29 by 0.2 um pad, under the minimum areas of Metal1 to Metal4 (rules M1.d to M4.d, 120 errors on the first bank). The layout script now adds a pad of minimum area on every inner metal of each stack, and flat pads at the transistors' collector and base strips, where a square pad would come within 0.24 um of the emitter's Metal2.
- The Metal2 pad of a band switch's gate stack stood 0.195 um from the switch's source strap, and the two tail lines stood 0.2 um apart (rule M2.b). The gate contact moved 0.11 um down the gate bar and the lines apart.
- The first extraction at tt made the ring bench fail: its temperature decks found no frequency in the windows right after a step between bands 15 and 16, where all five bits change. Two causes were found by a copy of the deck that saved the band lines and bottom plates. The band lines carry about 0.55 pF each on the drawn ring (0.24 pF of wiring and 0.3 pF of switch gates), and the bench's sg13g2_buf_2 took 2.5 ns to raise ``band4``, against the 1 ns that a band is given to settle. With a sg13g2_buf_8 the line rose in 0.4 ns, but the windows still failed: after each step the outputs' common mode fell by 70 mV and took about 2 ns to recover. In the first drawing the bus loops ran ``band4`` beside ``tail_b`` and ``tail_a`` beside ``vrail`` for about 550 um, and the extraction gave 62 fF from ``band4`` to ``tail_b``, 92 fF between the tail lines and 64 fF from ``tail_a`` to the rail. A band step kicked the tail gates and so the ring's current. Each tail line now has a vss line on either side in the bus, and the tile's two tail lines stand 1 um apart: ``band4`` to ``tail_b`` fell below 0.1 fF, the tail lines to 8.7 fF between them and ``tail_a`` to the rail below 0.2 fF. The ring bench drives the band code with sg13g2_buf_8, and the ring's note gives the band inputs' load. The ring bench then met every row at every corner.

- The model bench at slow then stopped in its band-31 ring deck, and the loop bench's transistor run at slow in its operating point: both failed in the well diode of the bias cell's replica (``xbias.xirep``), through every retry of the ladder, which is the failure recorded under "Operating point with the bias enabled from the start". Hand runs of both decks at slow showed that the operating point passed or failed with changes that move no DC solution: leaving out 44 capacitors of the extraction, changing one coupling by 5 %, a nodeset on ``vgate_ref``, or the schematic ring with its new band capacitors. Source stepping reported a singular matrix at an inner node of a standard cell, and larger gmin, shunts, tolerances, gear integration and a transient ramp to the operating point all failed. With ``pivrel=1e-5``, so that the sparse solver accepts pivots down to 1e-5 of the largest entry in their column (1e-3 by default), every failing variant of both decks found its operating point (six hand runs of five variants). Every deck of the PLL's configuration now runs with it, through signoff's ``[spice]`` options. That the pivot threshold is the whole cause is not proven: it is what the runs point to.

CI wall time
------------

*Failure.* The first CI run on a clean clone after the static-error work (empty HOME, nothing else on the machine) took 2477 s, with 2213 s in its ``spec`` check and 221 s in ``faults``. It ended SIGNOFF OPEN with both planted faults caught, but over the 40 minutes asked.

*Cause.* signoff runs eight benches at a time. In every CI run of this release it started the fast corner's loop bench only when the first of its first eight benches ended, a model bench (see the table below), although the configuration lists the loop bench first. The fast corner's transistor run, 1380 CPU s at an 8 ps step, is the longest single run, and for the first 20 minutes it shared the machine with a load of about 15 on 8 cores, so it ended 2213 s into the check.

*Fix.* Every bench but the loop and model benches lowers its own priority (``yield_to_loop`` in ``benches/pllbench/spice.py``), so the loop bench's runs get the cores first; the CPU seconds that the benches report do not change. The runs on a clean clone after each step:

.. list-table:: CI runs of the static-error work
   :header-rows: 1

   * - Change
     - Whole run (s)
     - ``spec`` (s)
     - ``faults`` (s)
     - fast loop bench started (s into ``spec``)
   * - none (first run)
     - 2477
     - 2213
     - 221
     - 434
   * - model bench also at lower priority
     - 2213
     - 1987
     - 190
     - 540
   * - model bench back at full priority (three development runs of the divider bench beside it, at the lowest priority)
     - 1992
     - 1721
     - 227
     - 210
   * - divider decks without KLU
     - 2237
     - 1969
     - 221
     - 268
   * - logic bench takes the built model's path (last run, no circuit or bench change)
     - 2561
     - 2162
     - 352
     - 274

Every run ended SIGNOFF OPEN with both planted faults caught and the same figures, but for the divider's after its decks changed solver. The same decks took 10 to 30 % more CPU seconds from one run to the next (the fast corner's transistor run 1380, 1592 and 1787 s in the last three), so the machine's speed varies by that much, and the wall time with it: the last run, with no circuit or bench change, took 2561 s, over the 40 minutes asked.

The table gives each bench's CPU seconds from the run after the divider change (``cpu_s``), with its retries in parentheses. No bench needed a retry.

.. list-table:: Bench CPU seconds in the CI run after the divider change
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Plan a corner
   * - ring
     - 682 (0)
     - 592 (0)
     - 725 (0)
     - 720
   * - divider
     - 484 (0)
     - 496 (0)
     - 624 (0)
     - 300
   * - detector
     - 141 (0)
     - 118 (0)
     - 120 (0)
     - 120
   * - pump
     - 13 (0)
     - 15 (0)
     - 31 (0)
     - 120
   * - regulator
     - 40 (0)
     - 36 (0)
     - 28 (0)
     - 120
   * - model
     - 411 (0)
     - 384 (0)
     - 539 (0)
     - 480
   * - loop
     - 2148 (0)
     - 2045 (0)
     - 2813 (0)
     - 2100
   * - logic
     - 1 (once, no corner)
     -
     -
     - 120

The loop bench at fast is the critical path: in that run it started 268 s into the ``spec`` check and ended 1970 s in, and its transistor run alone took 1592 CPU s. Together the benches took about 12,500 CPU s, or 26 minutes on 8 cores, before the fault runs. The loop bench is over its plan at every corner, the divider, model and detector benches at some.


CI wall time with the drawn ring
--------------------------------

*Failure.* The first CI run on a clean clone with the drawn ring (commit fbeca60) ended SIGNOFF OPEN for the PLL with both planted faults caught and SIGNOFF PASS for the ring's own configuration, but took 2970 s, with 2602 s in the PLL's ``spec`` check and 331 s in its ``faults``.

*Cause.* The supply bench and the ring's configuration add about 2300 CPU s, and the benches together took about 14,300 CPU s (30 minutes of 8 cores) before the faults. A scratch configuration with the same benches and commands that only log their start showed that signoff starts the ring, model and supply benches first, which is the order of their rows in the limits file and not of the benches in the configuration. They fill the first eight slots, and the loop benches start only when one of them ends. In the next CI run, with the model benches at lower priority, the fast corner's loop bench started 665 s into the check, and that run was stopped.

*Fix, not yet enough.* The model bench and the loop bench at the cold corner keep full priority; every other bench, the loop bench at tt and slow and the ring's configuration lower theirs. The model benches then end first and free their slots for the loop benches, and the fast corner's transistor run, the longest single run at its 8 ps step, gets a core. The CI run on a clean clone of that commit (bb49392) ended with the same verdicts and figures in 2935 s, with 2610 s in ``spec`` and 280 s in ``faults``: still over the 45 minutes that the plan allows. The loop benches started 204, 294 and 776 s into the check, at tt, slow and fast in that order, because signoff starts a bench's corners in the order of the corners, and the fast corner's loop bench waited for a third free slot. Its run then took 3060 CPU s. The next steps are a longer step in the cold transistor run, whose 8 ps limit came from time steps that failed in the bias cell (whether the lower pivot threshold that cured the operating points also cures those is not tested), or a shorter model bench, whose end frees the slots. One hand run of the fast corner's transistor deck from that CI run at a 12 ps step, alone on the machine, ran through without a failed step in 1207 CPU s, but its divider edges differed from the 8 ps run's by up to 78 ps and its final vctrl by 1.3 mV, so a longer step needs a study of its own before the bench takes it.

.. list-table:: Bench CPU seconds in the first CI run with the drawn ring, retries in parentheses
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Plan a corner
   * - ring
     - 814 (0)
     - 708 (0)
     - 854 (0)
     - 720
   * - model
     - 401 (0)
     - 389 (0)
     - 592 (0)
     - 480
   * - loop
     - 1835 (0)
     - 1772 (0)
     - 2752 (0)
     - 2100
   * - divider
     - 656 (1)
     - 622 (0)
     - 699 (0)
     - 300
   * - supply
     - 584 (0)
     - 579 (0)
     - 647 (1)
     - 480
   * - detector
     - 109 (0)
     - 84 (0)
     - 92 (0)
     - 120
   * - pump
     - 13 (0)
     - 13 (0)
     - 26 (0)
     - 120
   * - regulator
     - 28 (0)
     - 26 (0)
     - 24 (0)
     - 120

Cold step and the first slots
-----------------------------

*Failure.* The CI runs with the drawn ring stayed over 45 minutes (previous entry), with the fast corner's loop bench as the last to end.

*Cause.* Two parts. The decks at -40 C kept an 8 ps step limit from time steps that had failed in the bias cell at that temperature, although no deck at 12 ps has failed there since the pivot threshold of the operating-point fix (one hand run of the whole transistor deck, and every deck of the CI run below). Whether the pivot threshold is what cured them is not shown. And the loop benches started late, because the model and supply benches, which signoff starts first, shared the cores with the ring benches at the same priority.

*Fix.* The cold decks take the same 12 ps limit as the others, which is the architecture's 50 steps a cycle at 1.61 GHz. Hand runs of the fast corner's ten-cycle transistor deck support it: a 40 ns piece at 8 ps and the whole deck at 12 ps measured the ring at the preset at 1527.2 and 1526.3 MHz, a 0.06 % difference, the size of the trapezoidal rule's frequency error at these steps, and it accounts for the 78 ps by which their divider edges drifted apart over ten cycles. The transistor run measures its own ring frequency and initial error, and the model is compared from those, so the step moves both sides of the comparison together. The model bench at fast, run by hand at the 12 ps limit, gave the same figures as at 8 ps (phase margin 54.64 deg, bandwidth 2.073 to 2.106 MHz) with no retry. The model bench now runs its decks in three processes, and the supply bench keeps full priority, so that both end sooner and free their slots.

The CI run on a clean clone of that change (c16edd6) ended with the same verdicts, SIGNOFF OPEN for the PLL with both planted faults caught and SIGNOFF PASS for the ring, in 2773 s, with 2446 s in ``spec`` and 270 s in ``faults``. No deck needed a retry. The fast corner's loop bench started 540 s into the check and its transistor run took 1438 CPU s at 12 ps (4.95 % model agreement against it), but the run was still over 45 minutes, because the whole check is bound by its CPU: the benches took about 17,300 CPU s, which is 36 minutes of 8 cores, and they ran at 16 to 23 processes on 8 cores, which inflates every bench's CPU by about 20 % over a quiet machine (the fast corner's transistor deck took 1207 CPU s alone and 1438 s in CI). The loop benches at tt and slow, at lower priority, were the last to end. The benches' CPU seconds, tt / slow / fast: loop 2206 / 2139 / 2910, ring 1070 / 936 / 1137, supply 771 / 756 / 791, divider 721 / 665 / 701, model 579 / 558 / 738, detector 137 / 133 / 132, regulator 36 / 35 / 40, pump 22 / 23 / 39. The drawn ring's own configuration ran beside them, with its reach deck at about 45 CPU s a corner and its DRC in 326 s.

Benches over their CPU plan
---------------------------

*Failure.* In the CI run of c16edd6 every bench that holds the ring was over its plan, and CI's wall time follows the benches' total CPU (previous entry).

*Cause and fix, bench by bench.* Each change keeps the bench's content and every figure it prints, compared before and after at tt with ``signoff sim`` on the same commit.

- Loop bench. It ran the band law's check bands 8 and 16 (146 / 137 / 195 CPU s at tt / slow / fast) for ``ring_fit_error_pct``, a figure that no row uses and that the model bench prints with the same value. The loop bench now runs only the fitted bands 0 and 31, and every other figure at tt is unchanged to the last digit.
- Model bench. Its block decks (detector pulses, detector, pump, force, filter, start) waited for the band fit, although they don't use it. They now start beside bands 0 and 31, so the bench ends about 30 s sooner with the same CPU and figures, and frees its slot for a loop bench earlier.
- Ring bench. Every band step waited 1 ns. A step of the lowest band bit alone settles in 0.5 ns and a step of one or two of the three lowest bits in 0.7 ns (measured on the windows of the CI run, within the measurement's own scatter of 0.02 to 0.06 %), so each step now waits by the bits it switches (``band_settle``). The probes take their steps from bounds 8 % above the fastest and slowest bands at 1.2 V. Time points fell by 10 % at tt and fast, and every figure moved by less than its noise (local over chord gain 0.975 to 0.970 at fast, against a scatter of about 0.015 and a limit of 0.9).
- Divider bench. Each count deck ran 6 to 10 ns past the second divider edge that its figures need, and every deck stored every node. A ``stop when`` line now ends a count deck at the first cnt_clk fall after that edge, and a ``save`` line keeps only the vectors the bench reads: count_24 takes 18 % less CPU at equal load. The figures are unchanged but for ``swing_min_v``, a median over a shorter window, 0.2 mV lower at tt (sensitivity margin 2.648 to 2.646).
- Supply bench. Every deck stored every node of the extracted ring. A ``save`` line keeps only the signals the bench reads, with byte-identical data files, and 8 % less CPU at tt. Its ripple and floor runs alone need about 520 CPU s at 200 steps a ring cycle, so the bench can't meet its 480 s plan with this content.

*Tried and left out.* ngspice lowers ``trtol`` from 7 to 1 in any deck with an XSPICE device, and the settling run's behavioural oscillator is one, so about 30 % of that run's time points are rejected. ``set xtrtol`` of 2, 3 or 7 cut 20 to 42 % of its points, but moved its lock time by about 40 ns and its static error by 2 to 30 ps at tt, beyond the 1 ps and 0 ns by which a step twice as fine moves them, so the settling run keeps ``trtol`` at 1. The transistor run spends over 90 % of its points at its 12 ps limit, so it is bound by its step.

*Still open.* The ring, divider and supply benches stay over their plans at every corner. The divider bench's band search reads a band 0.5 ns after switching to it, while a step from band 15 to 16 takes about 2 ns to settle; it read band 16 high at tt and ran one deck twice, without changing the picked bands. Its swing deck at N = 24 fails its first operating point at tt and passes on the retry, and the supply bench's settle run does the same at fast. Neither cause is found.

The CI run on a clean clone of these cuts (598ce59) ended with the same verdicts, SIGNOFF OPEN for the PLL with both planted faults caught and SIGNOFF PASS for the ring, in 2984 s, with 2640 s in ``spec`` and 297 s in ``faults``. The benches took 15,457 CPU s in all, against 17,275 s in the run before (tt / slow / fast: loop 2202 / 2146 / 2508, ring 874 / 734 / 928, supply 673 / 670 / 665, divider 675 / 620 / 715, model 458 / 432 / 643, detector 107 / 111 / 122, regulator 38 / 34 / 37, pump 19 / 17 / 29). The wall time is not a clean measurement: for its first 12 minutes other simulations ran on the machine at the lowest priority, but in other login sessions, and the kernel's per-session group scheduling shared the cores between sessions whatever their priority, so the check had about half the machine until the grouping was switched off. The fast corner's loop bench started 820 s into the check, against 540 s in the run before. The 45 minutes that the plan allows are therefore still not shown to be met.

The CI run on a clean clone of fe0bf6b, the same code as 598ce59, was made with every other simulation on the machine paused for its whole length. It ended with the same verdicts, SIGNOFF OPEN for the PLL with both planted faults caught and SIGNOFF PASS for the ring, in 2532 s (42.2 minutes), with 2215 s in ``spec`` and 266 s in ``faults``, within the 45 minutes that the plan allows but not the 30 it aims at. The fast corner's loop bench started 476 s into the check, and the loop benches were again the last to end. The benches took 14,980 CPU s (tt / slow / fast: loop 2076 / 1974 / 2464, ring 857 / 734 / 918, supply 672 / 666 / 694, divider 617 / 582 / 609, model 500 / 469 / 633, detector 124 / 135 / 120, regulator 27 / 26 / 29, pump 14 / 15 / 25), with one retry each in the divider bench at tt and the supply bench at fast (the operating points of the previous entry). Every figure matched the runs before within the changes that the previous entry gives. The spur bench, the noise runs, the controller's flow and a fourth fault are still to come, and each adds to this total, so each must keep to its plan.

Random jitter estimate
----------------------

*Failure.* The first impulse-sensitivity runs showed phase steps of up to 0.8 ps in the blank slots, where no kick is given, and the positive and negative kicks disagreed by 60 %.

*Cause.* The ring's frequency still drifts by parts in 10^4 during the run, and one trend fitted through all the kicks soaks that drift into the staircase of steps.

*Fix.* Each kick's phase step is fitted only against the crossings between it and its neighbours, and the kicks are spaced 3 1/16 cycles apart so that every one has at least three crossings on each side. The blank slots now read 68, 184 and 330 fs at tt, slow and fast, and the sign mismatch is 12 to 17 %, which is left as the estimate's uncertainty: each negative kick lands up to 1/32 cycle from the positive kick that it is compared with, and phase offset and nonlinearity were not separated.

*Failure.* The noise decks stopped with "no such vector onoise_spectrum", or wrote a stale spectrum, and the pump's noise run aborted because its input source had no AC value.

*Cause.* After a swept ``.noise``, ngspice leaves the integrated-noise plot current, but after a single-frequency one it does not. A noise analysis also needs an AC value on its input source.

*Fix.* The decks select the spectrum's plot only after sweeps, treat "simulation(s) aborted" as a failed run, and give the held sources ``AC 1``.

*Unmet.* The estimate misses the specification's 8 ps at every corner (10.03, 9.96 and 11.02 ps at tt, slow and fast from ``signoff sim`` runs of the model bench, extracted ring), so ``random_jitter`` stays in ``signoff/pending``. Three quarters of it is noise on the ring's tail lines from the bias cell and the V-to-I converter, which the ring turns into frequency at 2.43 GHz/V on tail_a and -3.74 GHz/V on tail_b at tt, and which the loop no longer rejects above about 300 kHz. This is the first recorded attempt. The next steps are lower noise on the tail lines (filtering the bias cell's ring reference and the V-to-I's current source) or a smaller ring gain on them.

Reset delay of the detector
---------------------------

*Failure.* The detector's netlist and block note gave about 260 ps (190 ps at fast) from the reset NAND to the clear of the flip-flops, but the detector bench's new ``detector_reset_delay`` row measures 300.7 ps at tt, 438.1 ps at slow and 230.1 ps at fast.

*Cause.* Where the old figure came from is not recorded.

*Fix.* Both texts carry the bench's figures. The row holds the delay to the architecture's 150 ps, and the planted fault that leaves the delay gate out brings it to 103.5, 137.2 and 72.0 ps, so the row catches it at every corner, by only 13 ps at slow.

Controller through the stock flow
---------------------------------

*Failure.* On the first floorplan (35 % utilisation, placement density 0.6) the detailed router still had 295 violations after three iterations, almost all Metal2 shorts and spacing errors.

*Cause.* Inferred from the geometry and not proven: Via1 landing pads on neighbouring 0.48 µm Metal2 tracks come 0.19 µm apart, against a 0.21 µm rule, where abutting cells put their pins side by side.

*Fix.* One free site beside every cell, placement density 0.5 and 30 % utilisation. The router then went from 689 violations to none in four iterations.

*Failure.* With the platform's own routing tracks, pin access in global routing alone ran past 4 CPU minutes, with over 500 instance patterns against 77.

*Cause.* Those tracks miss the cells' grid of 0.48 by 0.42 µm.

*Fix.* Tracks on the cells' grid for Metal1 to Metal5 (``flow/make_tracks.tcl``). The flow bench then took 379 CPU s on one core.

Pump leakage at a crossing
--------------------------

*Failure.* At the fast-and-hot crossing (ff at 85 °C with both supplies 5 % low, ``make crossings``) the pump leaked 106.1 nA into vctrl while it was off, against 1.6 to 9.4 nA at the sign-off corners. In lock the same current would give about 45 ps of static phase error.

*Cause.* A DC operating point of the pump bench's current deck at that crossing, with every device's currents printed (``show all``), put 99 nA in the channel of the force source XMfs and 5 nA in its drain junction, both into vc1. With force 00 the source's gate is pulled to vdd and its header is off, so the header and the source (1.7 mm of lv pMOS between them) both sit at Vgs = 0, and the header's own leakage held its node within 21 mV of vdd.

*Fix.* A weak nMOS pulls the header node to vss while force is 00, so the source sees vc1 as its source and its gate 0.35 to 0.8 V above it. The new row ``pump_off_leakage`` takes the pump bench at 85 °C with both supplies 5 % low at each corner's process: 6.7, 6.2 and 6.8 nA at tt, slow and fast (``signoff sim``), against 10 nA. What is left is mostly the drain junction of XMfs and the isolation switch.

Pulsed pump current at the ends of the window
---------------------------------------------

*Failure.* Driven by pll_pfd at code 18, the pump's up current fell with vctrl while its down current stayed flat: 29.1, 37.9 and 43.1 uA up against 42.2, 41.5 and 40.1 uA down at V_lo, V_mid and V_hi at tt, 30 to 40 % low at V_lo at every corner, while the DC match row read under 1.5 %. The offset at which the charge balanced was -27.9, 18.4 and -38.1 ps at tt (the pump bench's pulse decks, one deck a level).

*Cause.* The dummy node. While a pulse steers one current to vctrl, the dummy node keeps only the other one, and 1 pF with a follower that sinks or sources 10 uA drooped about 45 mV/ns. At the next hand-over, psum or nsum moves from the drooped dummy level to vctrl and takes that charge from vctrl, so the error grows with the pulse width and reads as a smaller current. Time-resolved charge differences between a 0.5 ns and a 1 ns lag put most of the loss at the down switch's turn-on, which follows the up-only part of the pulse. With an ideal follower and 10 pF (a development run only) the pulsed currents matched within 4.4 % at every corner and level.

*Fix, first attempt (bb2601c).* The hold is 10 pF, and the follower has a 40 uA tail, an 80 um input pair and pMOS loads whose gate is shifted 0.2 V below the diode's drain, because the lv pMOS diode drops 0.68 V at the slow corner and left the input pair in triode at V_hi. With vctrl held by a source, pulsed mismatch 2.2, 12.4 and 2.4 % and static phase error 38.0, 26.7 and 45.5 ps at tt, slow and fast.

*Analysis.* With the ideal follower the balance fell from +73 ps at V_lo to -52 ps at V_hi at every corner, because the switches' turn-on thresholds follow vctrl in opposite directions for the pMOS up and the nMOS down switches. A dummy offset of 10 mV moved the balance by 45 to 90 ps. The follower's own offset falls with vctrl too (about +16 mV at V_lo and -1 mV at V_hi at tt), because its pair's drains differ by up to 0.45 V, so it cancels part of the switches' slope.

*Second attempt (cbfd15c).* 2.5 unit currents out of the dummy node against the shift branch's one centred the balance over the window in the held deck: 2.94, 12.46 and 2.46 % and 30.55, 14.35 and 39.96 ps. The loop bench at fast then gave a static phase error of 39.6 ps in its settling run, against 30 ps for ``loop_static_error``, and a model agreement of 20.52 %, against 20 % for ``model_agreement``. Both rows were met before.

*Cause of that.* The held deck did not show what the loop does. In the loop, vctrl moves on C2 by about 25 mV within a 1 ns pulse of 45 uA, which the switched nodes and the dummy offset turn into charge. Driven into pll_filter with only vc1 held, the same pump at fast and code 14 near the loop's lock voltage balanced at +30.6 ps against +21 ps held, and the old pump at +15.6 ps against +4.7 ps held, against 39.6 and 14.4 ps in the settling runs.

*Third attempt (4a7934b).* The pulse decks drive the pump into pll_filter with vc1 held and the pump's outputs through 0 V sources, for the pump bench and the model bench alike, and the centring current is dropped, so one unit out of the dummy node balances the shift branch. Pulsed mismatch 6.1, 10.0 and 3.3 % and static phase error 54.4, 12.3 and 63.3 ps at tt, slow and fast (``signoff sim signoff/pll.toml pump``), the mismatch worst at V_lo at tt and at V_hi at slow, and the static phase error worst at V_hi at tt and fast. The CI run of 801dbc9 gave the same figures. The old pump in the same deck gave 25.3, 31.8 and 34.1 % and 53.5, 35.6 and 63.4 ps. Both own rows stay on the pending list.

*Development runs that were not taken.* Down switches of 10 um (balance +57 ps at V_mid), up switches of 12 um (-68 ps at V_hi, fast), half-size dummy switches on vctrl against charge injection (within 8 ps), a follower with an 80 uA tail (98 ps at V_hi at slow), and stronger gates with one stage more on the up side (balance span over the window halved, but -73 to -20 ps between corners), all in the held deck. The next step is a steering whose switching thresholds do not follow vctrl, such as cascode-gate steering on the down side, or gates with the same stages on both sides.

Fourth pump design: steering that does not follow vctrl
--------------------------------------------------------

*Aim.* Design review DR-33 asks for a steering whose switching instants do not follow vctrl. The candidate tried here replaces the minimum-length switches with saturated steering cascodes, one pair a trim unit: an nMOS pair on each down mirror's drain and a pMOS pair on each up source's drain, their gates driven between a rail and a bias line. Each line's on level comes from a steering unit used as a diode over an rppd drop of one unit current, so every source sits about 0.2 V from its supply, and the reference and the pMOS feed carry the same units, so the DC ratio is kept. The circuit is not taken into ``spice/pll_pump.spice``, which still holds the third design.

*What works.* With ideal current sources in place of the mirrors and an ideal dummy follower (development runs of the pump bench's pulse decks, code 18), the balance offset was -29.2, -27.8 and -25.5 ps at V_lo, V_mid and V_hi at tt and +8.0, +13.8 and +24.2 ps at slow. The hand-over of a saturated pair is therefore set by its gate lines against its own source and hardly moves with vctrl, which is the aim.

*What fails.* With the real mirrors the balance slopes again. The best two variants, measured with ``signoff sim signoff/pll.toml pump`` and the candidate copied over the pump's netlist:

.. list-table:: Fourth pump design, pump bench (schematic with estimated wires)
   :header-rows: 1

   * - Variant
     - tt: mismatch, static error
     - slow
     - fast
   * - Third design (the product, CI run of 6350ba5)
     - 6.29 %, 54.9 ps
     - 9.8 %, 11.7 ps
     - 2.2 %, 61.1 ps
   * - Cascode steering, dummy off one buffer late (two on the down side)
     - 2.27 %, 28.4 ps
     - 12.62 %, 94.8 ps
     - 2.74 %, 21.0 ps
   * - Cascode steering, no delay on either dummy
     - 3.77 %, 47.0 ps
     - 4.99 %, 66.8 ps
     - 7.52 %, 44.9 ps

Both variants raise the DC mismatch to 3.2 to 3.7 % (limit 4 %) and the mismatch at code 1 to 11 to 15 %. Judged by its worst corner, the variant without delays is the better one in both rows. Earlier rounds, all at tt unless named, gave a balance of 1165 ps (the first drivers never brought the up lines to their on level), 195 ps (up lines still slow), -23 to +42 ps (with the real follower), -59 to -21 ps at tt with -142 to -63 ps at slow (follower input on vc1), and -110 to -31 ps at slow once the wide single-finger drivers were split into 2 um fingers, which are stronger in this kit. Longer steering units (0.2 or 0.26 um), wider steering units (2 um) and longer or wider mirrors made the slope larger, and 10 pF on iref and vbp changed nothing.

*Analysis.* A saturated pair needs about 0.15 V across it where a switch in triode needed about 0.05 V. At slow (vdd 1.14 V) only 0.34 V lies between vdd and V_hi for the up source and its steering unit, whose knees are about 0.17 and 0.15 V there, and the down side has 0.35 V at V_lo for the mirror and its unit. A DC sweep at slow gives the up current 3 % low at V_hi and the down current 3.8 % low at V_lo, and the detector's reset overlap of about 0.93 ns at slow turns that mismatch into tens of picoseconds at the ends of the window. The DIBL of the minimum-length units moves each source's drain by 20 to 30 mV over the window, which moves the mirrors' current with vctrl as well. The pulsed up current at slow also reads about 10 % under its DC value, because the gate lines settle over about 0.5 ns. A steering of this kind needs more headroom than the 1.2 V pump has at the low supply, or a narrower control window, and neither is a change of the pump alone. Both pump rows therefore stay open with the third design's figures.

*Fifth candidate: the same switch type for both directions.* The second candidate steers both currents with complementary transmission gates (nMOS and pMOS in parallel) as output and dummy switch, each pair driven by true and complement lines from matched gate paths, so that any dependence of the switching instant on vctrl is common to up and down. Sources, trim, force ladder and tri-state are those of the product. Each variant was copied over the pump's netlist and run with ``signoff sim signoff/pll.toml pump --corner C`` at tt, slow and fast (schematic with estimated wires). The netlists were kept outside the project.

.. list-table:: Fifth candidate, pump bench (schematic with estimated wires): pulsed mismatch, static error
   :header-rows: 1

   * - Variant
     - tt
     - slow
     - fast
   * - 01: TGs of 4 um nMOS and 8 um pMOS, nor2 and nand2 drive pairs
     - 10.77 %, 230.9 ps
     - not run
     - not run
   * - 02: the same TGs, drive pairs aligned by a weak cross-coupled pair and equal inv_4 drivers
     - 10.62 %, 70.5 ps
     - 9.94 %, 113.7 ps
     - 6.78 %, 57.4 ps
   * - 03: variant 02 with a folded-cascode follower on a 4 pF hold
     - failed (force run)
     - failed (force run)
     - 9.17 %, 19.9 ps
   * - 04: TGs of 4 um nMOS and 16 um pMOS, folded follower with a tail bias isolated from iref
     - 10.73 %, 16.9 ps
     - 12.88 %, 25.4 ps
     - 6.28 %, 24.1 ps
   * - 05: variant 04 with the follower's input split, two thirds on vctrl and one third on vc1 (feedback side 8 % wider), up source units 8/4 um
     - 4.94 %, 15.4 ps
     - 6.66 %, 23.4 ps
     - 1.89 %, 33.8 ps

Variant 04 meets pump_static_error at every corner (worst 25.4 ps at slow) and misses pump_pulsed_match (worst 12.9 % at slow, V_lo). Variant 05 is the best by its worst corner, 6.66 % at slow (V_hi) and 33.8 ps at fast (V_mid), better than the third design in both rows but over both limits. Its input split and the wider feedback side were fitted on the pulse decks themselves, and its DC match (1.25 to 1.89 %), trim codes, force levels and leakage at the bench's temperatures pass at every corner. The DC match stays at 1.08 to 1.65 % and the force levels settle in 54 to 70 ns. The hot leakage row was not run for it. Variant 03 failed its force run at tt and slow: its follower's tail hung on iref, and the tail's drain swung 0.2 V when vctrl was forced, which kicked iref and with it the 1.5 mA force current, so vc1 overshot to 0.585 V and drifted back over 150 ns. Variant 04 mirrors its tail from a local diode to remove that path.

*Analysis of the fifth candidate.* With the same switch type on both sides, the balance no longer runs from one end of the window to the other. With the product's follower it follows the dummy node's offset from vctrl instead (about +16 mV at V_lo and near zero at V_hi). The pulsed mismatch is another matter: at V_lo the pulsed down current reads 5 to 12 % under the up current in every variant, while the DC currents match within 2 %. A decomposition of the charge per cycle (0 V sources in series with each switch) found three terms besides the sources: the charge that psum and nsum exchange with vctrl at each hand-over, their capacitance (0.13 to 0.33 pF, largest for nsum at V_lo and slow) times the slope of vctrl during a one-sided pulse, and the current into the follower's input. During a down-only pulse at V_lo and tt the down array delivered 41.7 µA into nsum against 44.4 µA parked. The pulsed mismatch is therefore set by the switched nodes' capacitance and the follower, which both candidates and the product share, and not by the steering alone. With an ideal dummy node and mirrored gate edges the transmission gates' balance is flat over the window (-24, -12 and -11 ps at tt, against +73 to -52 ps for the product's switches in the same test), but it moves by 100 to 200 ps for 50 to 100 ps of skew between the on and off edges, so the drive pairs must be aligned. Every change that raised the pulsed up current at slow V_hi raised it at tt as well, and the two stayed about 11 % apart, so 5 % looks out of reach without more headroom for the up sources. The product keeps the third design. No candidate met both rows, and variant 05, the closest, adds about 0.2 mA in its follower and changes the load on vctrl, and it has not been through the hot leakage row, the loop, model and spur benches, a mismatch run or an independent review. In the kit's model one 60 um device against two 30 um devices in parallel gave an offset of 14 to 17 mV, so split devices need matched pieces on both sides.

*Release check of 306bb10.* On a clean clone of 306bb10 with an empty HOME and a copy of shared beside it, ``signoff run signoff/ring.toml --release`` ended ``SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals``, and ``signoff run signoff/pll.toml --release`` ended ``SIGNOFF FAIL pll (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals``. The spec check passed 46 of its 48 items, and the two that failed are the pump rows: pump_pulsed_match 9.839 % at slow and pump_static_error 61.07 ps at fast. The planted faults were all caught (3 of 3). Both checks together took 2806 s beside other simulations on the machine.

Reference spur bench
--------------------

*Failure.* The rail sensitivity from vctrl and rail steps came out anywhere from -1080 to +1190 MHz/V.

*Cause.* vctrl takes about 5 ns to settle after a step, and the V-to-I's V_mid tap follows the rail over about 6 ns, so a short window mixed both.

*Fix.* Each vctrl level settles for 5 ns, and the rail's transfer at each harmonic comes from a cycle-by-cycle step response.

*Failure.* The probe read band 24 4 to 13 % high and picked the wrong band. *Cause.* A step from band 8 to 24 needs about 2.5 ns to settle, not 1 ns. *Fix.* The probe settles 2.5 ns.

*Failure.* Stepping vctrl between the three points inside one lock deck skewed the pump's balance by up to 99 ps. *Cause.* The pump's dummy-node follower slews for about 22 ns after a 0.225 V step. *Fix.* One lock deck for each point.

*Failure.* Trapezoidal integration rang in the current of the source that holds vctrl and moved a cycle's charge by about 1 fC, and the first cycle after start-up was 0.2 fC off its steady value. *Fix.* Gear integration in the lock decks, as the loop bench's pulse deck uses, and one warm-up cycle before the measured ones.

*Still open.* The lock decks hold vctrl with a source. In the CI run of 801dbc9 they balance at -53.2, -35.9 and -44.2 ps at V_lo (tt, slow and fast), while the pump bench, whose decks drive the filter, gives +7.4, -12.3 and +24.5 ps there. Which deck the sideband should come from was not settled by a run. In that CI run the bench took 78 to 101 CPU s a corner and 82 to 155 s a mismatch sample, so the samples that retried are over the plan's 2 minutes, and its lock decks load the rail with the settling run's resistor in place of the ring.

Model agreement at fast
-----------------------

*Failure.* The model agreed with the settling run within 18.22 % at fast (CI run of fe0bf6b), against 20 %, and the transistor loop overshot more than the model. With the pump of cbfd15c it reached 20.52 % (loop bench, ``signoff sim`` at fast), with a peak error of 1058.5 ps in the settling run against 898.6 ps in the model.

*Cause.* Two things that the loop has were missing from the model's parameters, and both made the model's loop faster than the circuit's:

- The filter values came from an AC run of pll_filter alone. The pump's junctions and the follower's input on vc1 and vctrl add about 7 % to C1 and 10 % to C2 (at tt, C1 32.4 against 30.3 pF and C2 1.92 against 1.75 pF).
- The pump's pulsed currents came from decks that held vctrl with a source. In the loop, vctrl moves on C2 within each pulse, and the pump delivers 4 to 6 % less charge a cycle at fast than it does into a held node.

A sweep of the model alone against the settling run of cbfd15c at fast showed the size of each: 5 % less pump current took the agreement from 20.52 to 15.88 %, and 8 % more C1 with 5 % more C2 to 17.98 %.

*Fix.* The filter values come from pll_filter with the pump tri-stated on vctrl and vc1, fitted between 200 kHz and 2 MHz, where the fit holds within 1 % at every corner (between 100 kHz and 1 MHz the pump's admittance spread C2 by 2.1 % at slow). The pulse decks drive the pump into pll_filter with only vc1 held (see "Pulsed pump current at the ends of the window"). Loop bench, ``signoff sim``: agreement 10.01 % at tt and 9.52 % at fast, with lock times of 923.9 and 1194.7 ns and static phase errors of 4.8 and 6.1 ps. Against the same settling run at fast, the model with the filter alone gives 12.75 %, with the pump from held decks 13.68 % and with both 16.83 %. The rest is the transistor loop's higher peak, 1025.6 against 943.9 ps. A likely share of it is the detector's and pump's delay from an edge to the current, which the model leaves out. That was not checked by a run.

The README's two commands on a fresh clone
-------------------------------------------

*Failure.* On a fresh clone with an empty HOME, ``make setup`` passed and ``make loop`` stopped at once with "layout of pll_ring: there is no file build/gds/pll_ring.gds". After ``make layout`` by hand, ``make loop`` printed nothing until its last lines, and ``make plots`` needed matplotlib, which ``make setup`` did not install.

*Cause.* Only ``make layout`` drew the ring, and ``.ci/run`` ran that step itself, so CI never met the gap. ``signoff sim`` prints a bench's output only when all its runs have ended.

*Fix.* ``loop``, ``ring``, ``bench`` and ``signoff`` depend on the drawn ring's GDS, ``scripts/sim.sh`` shows each run's log while ``signoff sim`` runs, and ``make setup`` installs matplotlib. On a fresh clone of 05e2dc7 with an empty HOME, ``make setup`` took 13 s and ``make loop`` 14 min 22 s (1533 CPU s in the bench) on an 8-core machine that was running other simulations, with the bench's progress lines shown as they came. On a fresh clone of 2132f0c, with the mended pump and nothing else simulating, ``make loop`` took 14 min 19 s (1581 CPU s). On a fresh clone of 80de3dd, with the benches' shared cores and three decks side by side, it took 12 min 49 s (1431 CPU s) with the same figures.

CI run with the mended pump
---------------------------

The CI run on a clean clone of 801dbc9 (empty HOME, a copy of shared beside it, nothing else simulating on the machine) took 2313 s: ``spec`` 1913 s and ``faults`` 358 s for the PLL, which ended SIGNOFF OPEN with random_jitter, pump_pulsed_match and pump_static_error open and every planted fault caught. The ring's configuration ended SIGNOFF PASS. The benches used about 13,700 CPU s, of which the pump bench's six runs (three corners and the three runs of ``pump_off_leakage``) took 573 s against about 45 s for its three runs before the pulse decks.

.. list-table:: Bench CPU in the CI run of 801dbc9 (s)
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Retries
   * - loop
     - 1555
     - 1550
     - 1874
     - 0
   * - model
     - 508
     - 492
     - 620
     - 0
   * - ring
     - 636
     - 553
     - 677
     - 0
   * - divider
     - 488
     - 445
     - 496
     - 1 (tt)
   * - supply
     - 476
     - 488
     - 530
     - 1 (fast)
   * - spur, with eight samples at tt of 82 to 155 s
     - 78
     - 82
     - 101
     - 3 (samples 4 and 7)
   * - pump, with the hot runs of 88, 85 and 101 s
     - 98
     - 88
     - 113
     - 0
   * - detector
     - 87
     - 77
     - 88
     - 0
   * - regulator
     - 26
     - 26
     - 27
     - 0
   * - flow (no corner)
     - 301
     -
     -
     -

Every retry followed a time step too small, in the divider's swing deck at tt, the supply bench's settling deck at fast and the spur bench's lock and probe decks, and their causes are still open (design review DR-25).

Operating points that stalled in gmin stepping
----------------------------------------------

*Failure.* The CI run of 3bf9681 ran five decks again after a time step too small: the divider's swing deck at N = 24 at tt, the supply bench's settling deck at fast, the probe deck of the spur bench's mismatch sample 7 (twice) and the lock deck at V_hi of sample 4. A retry shortens the step and changes the solver's options, so a retried deck's figures are not those of the deck as written. At the crossings, on the benches of the same commit, three decks failed through every option set.

*Cause.* Each failing deck was rebuilt as its first attempt and failed as in CI. In every deck of these benches the plain Newton iteration fails at the first time point, and the operating point comes from ngspice's dynamic gmin stepping. That homotopy puts a conductance from every node to ground, and in three of the decks it took a latch of the regulator's level shifters through its threshold part-way, where the homotopy folds and every later fallback failed too:

- In the divider's and the spur bench's ring decks, the shared driver net ``level_high`` (one kit buffer for every static high pin) sagged to between 0.42 and 0.71 V under the conductance on the inner nodes of the gates it drives, and the ``fast`` level shifter flipped at a gmin of about 1.2e-5 S. With vctrl stepped in 1 mV steps, 6 of 12 operating points of the divider's swing deck and 5 of 6 of sample 7's probe failed.
- In the supply bench's settling deck ``fast`` is low, so the refresh switch follows the one-shot. Its delay node, behind 50 kOhm, was pulled through its buffer's threshold, and the refresh switch's level shifter flipped at 4.5e-6 S (4 of 6 operating points failed).
- The lock deck at V_hi failed in its transient, 38.35 ns in, where a 500 ps step crossed the end of the refresh pulse. A Newton iterate in that step took the PSP model of a pMOS in the regulator's and2 to a square root of a negative number (found with floating-point traps in a debugger), and ngspice tried every shorter step from the NaN it had left.

The devices that ngspice names in these logs (the bias cell's well diode and Q1) are only the first of the NaN nodes. Every deck also prints a NaN from a VBIC thermal node in the failed plain iteration, where Q2's temperature, limited to 100 K a step with no floor, falls towards 0 K. That happens in passing decks too and does not decide the failures.

*Fix.* ``.ic`` lines hold the driver nets at vdd and 0 V (``closedloop.held_levels``, in the divider's decks and the spur bench's probe, ring and lock decks) and the one-shot's delay node at vdd (the supply bench's settling deck), where their operating points lie anyway. Without ``uic`` an ``.ic`` holds a node only through the operating point. With vctrl stepped as above no operating point failed (0 of 12, 0 of 6 and 0 of 6), and the swing deck's operating point took 2.1 CPU s instead of 12.6. The spur bench's lock decks take a 250 ps step limit instead of 500 ps, which costs 2 % more Newton iterations. These were development runs of the rebuilt decks, one at a time. The same hold on the spur bench's admittance deck made its operating point fail in one mismatch sample at fast_hot_low that had passed without it, so that deck was left as it was.

*Still open.* At slow_cold, with these fixes, the spur bench's nominal run needed no retry, but six of its eight mismatch samples needed one to three retries, most of them in the lock decks, and in sample 6 the probe's first operating point failed and its retry settled with the rail at 0 V, so the ring never ran and the run gave no figure (``doc/crossings.rst``). Holding more nodes moves the fold rather than removing it. A start-up that the benches take from a powered-down state, as the chip does, would avoid the homotopy, but it costs a transient of several microseconds in every deck and was not tried.

*Figures that move with round-off.* The ring in these decks starts from its operating point, which is converged only to the simulator's tolerance, and some readings follow the start. With no change but 1 uV on a control source, the divider's restart error at N = 28 moved from 0.485 to 0.075 periods and its band 31 reading from 955.2 to 972.5 MHz, and 100 nV on an idle net moved the spur bench's Kv at V_lo from 578.8 to 473.6 MHz/V. The restart error (a phase), the smallest dividing swing and the spur bench's rail step response are the most exposed, and part of the spread between mismatch samples is this rather than mismatch (the spur bench's settled rail gain ranged from -195 to +36 MHz/V over the samples). The fixes above move these figures by about that spread. The rail path stays more than 20 dB below the control path in every sample, so the spur rows do not depend on it. Readings averaged over whole cycles once the ring has settled would make these figures repeatable, and that is not done yet.

The divider's band readings waited 0.5 ns after a band step, and a step from band 15 to 16 needs about 2 ns, so its band 31 reading moved with the start. It now waits 2.5 ns, and at tt it picks band 21 for N = 24 (1158.0 MHz at V_mid), as the ring bench does, where it picked band 22 before. The spur bench's probe reads 2.5 ns windows instead of 1.5 ns, because band 24 runs at about 0.93 GHz at the cold crossings and a 1.5 ns window held too few crossings there.

CI within its budget
--------------------

*Failure.* The CI run on a clean clone of 3bf9681 took 2392 s, with 2081 s in the PLL's ``spec`` check and 270 s in its ``faults``. Its benches used 14,971 CPU s and ran five decks twice after a time step too small (previous entry). The loop benches started 619, 624 and 625 s into ``spec`` (tt, slow and fast) and the one at tt, the last to end, ended at 2080 s.

*Cause.* signoff runs eight bench runs side by side, and each ran two to four decks as separate ngspice processes, so about twenty simulators shared eight cores. Past eight, each takes more CPU for the same work. Copies of a 16 ns piece of the transistor loop deck took 52.6 CPU s alone, 61.0 s each as eight copies and 72.7 s each as sixteen (a development run). The ring bench at tt took 493 CPU s in a ``signoff sim`` run on a machine with four other simulators, against 782 s in that CI run. The pump's hot leakage row also ran the whole pump bench three more times, pulse decks included, for a figure that its DC sweeps give (305 CPU s).

*Fix.*

- Every simulator run takes one of the machine's cores from a shared set of lock files before it starts, and gives it back when it ends (``benches/pllbench/cores.py``). The loop bench's runs are served first, then the model bench's, then every other run in the order it asked. A lock is held by the waiting bench's own process, so a bench that dies frees its cores. The flow bench's OpenROAD run takes a core in the same way. The benches' lowered priority, which this replaces, is gone.
- With the load held at eight, a bench can run more decks at once without costing CPU: the loop bench three (the transistor run, the settling run and the block decks), the model bench five, the ring bench four, and the spur bench runs its admittance and lock decks side by side.
- The row ``pump_off_leakage`` takes a bench entry of its own, ``pump_leakage`` (``benches/pump.py leakage``), which runs the current sweeps alone, 6.6 to 6.9 CPU s a run.
- Each bench's time-out is 60 minutes, or 100 where it was longer, because a run now waits for a core.

The CI run on a clean clone of 5a0e865 (empty HOME, a copy of shared beside it, nothing else on the machine) took 2120 s, with 1789 s in ``spec`` and 279 s in ``faults``. signoff ended SIGNOFF OPEN for the PLL, with 45 of 48 spec items passed and the same three rows open (random_jitter, pump_pulsed_match and pump_static_error), and all three planted faults caught. The ring's configuration ended SIGNOFF PASS, with its DRC in 114 s and its spec check in 448 s beside the PLL's. No deck needed a retry, in ``spec`` or in ``faults``. The loop benches started 663, 672 and 678 s into ``spec`` (tt, slow and fast) and ended at 1481, 1463 and 1788 s, so the loop bench at fast was the last to end. The benches used 12,222 CPU s, 18 % less than before and 40 % less than the 20,314 CPU s of the run that design review DR-25 records, and the fault runs 1455 CPU s against 1260 s before.

The loop benches can't start before signoff has run the model, ring, supply and spur benches, whose rows come first. Those used about 5,300 CPU s in this run, which is 663 s of eight cores, the time at which the loop benches started, and the loop bench at fast then needs about 1100 s for its band fit and its transistor run. A shorter CI therefore needs less CPU in those four benches or a shorter transistor run at fast, and neither can come from scheduling alone.

A second CI run on a clean clone, of d3381cd (5a0e865 with documents, a test refactor and two simplifications that change no deck), printed the same figures to the last digit at every corner and sample, again with no retry, and took 1874 s, with 1550 s in ``spec`` and 288 s in ``faults``. The loop benches started 539, 547 and 558 s into ``spec`` and the one at fast ended last, at 1550 s. The benches used 10,955 CPU s against 12,222 s in the run of 5a0e865 for the same decks (the ring bench 477, 399 and 482 s against 628, 475 and 588 s, the loop bench 1423, 1342 and 1664 s against 1431, 1392 and 1777 s), so the machine's speed varies by about 10 % from one run to the next, and the comparison above carries that spread.

.. list-table:: Bench CPU seconds in the CI runs of 3bf9681 (before) and 5a0e865 (after), as before / after
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - Other runs
     - Retries
   * - loop
     - 1728 / 1431
     - 1655 / 1392
     - 2185 / 1777
     -
     - 0 / 0
   * - model
     - 473 / 425
     - 462 / 369
     - 635 / 568
     -
     - 0 / 0
   * - ring
     - 782 / 628
     - 691 / 475
     - 816 / 588
     -
     - 0 / 0
   * - supply
     - 540 / 470
     - 555 / 437
     - 584 / 524
     -
     - 1 / 0
   * - divider
     - 398 / 412
     - 360 / 405
     - 429 / 443
     -
     - 1 / 0
   * - spur
     - 109 / 92
     - 111 / 101
     - 116 / 123
     - eight samples at tt: 871 / 744
     - 3 / 0
   * - pump
     - 114 / 85
     - 108 / 80
     - 130 / 95
     - hot leakage runs: 305 / 20 (``pump_leakage``)
     - 0 / 0
   * - detector
     - 118 / 66
     - 106 / 58
     - 89 / 62
     -
     - 0 / 0
   * - regulator
     - 25 / 20
     - 24 / 19
     - 24 / 21
     -
     - 0 / 0
   * - flow (no corner)
     - 428 / 292
     -
     -
     -
     -

*Figures compared.* Every ``name = value`` line that the benches printed in the two CI runs was compared, at every corner and sample. The loop, model, ring, pump, detector, regulator, flow and logic benches printed the same figures to the last digit. The figures that moved are those of the decks whose operating points and windows changed (previous entry):

- Divider. The band picks now match the ring bench's output bands at every corner: band 21 instead of 22 for N = 24 at tt, and band 17 instead of 18 for N = 32 at fast. Sensitivity margin 2.646, 3.397 and 2.155 before, 2.587, 3.417 and 1.914 after (tt, slow and fast, limit 1.5). The margin at fast fell because band 17 runs faster at 0.8 V than band 18, so the smallest dividing swing rose from 0.138 to 0.156 V. Restart error 0.602, 0.273 and 0.582 before, 0.809, 0.730 and 0.567 after (limit 1), within the spread of the ring's start. Thin-oxide stress and the swings moved by under 1 mV, and no count failed.
- Spur. Worst sideband -66.38, -64.34 and -68.34 dBc before, -66.44, -64.29 and -68.45 dBc after, and the worst mismatch sample -65.04 before and -65.53 dBc after (sample 4 both times). The trim code of three samples moved by one, and the rail path's figures moved by up to 10 dB with the ring's start, 19 dB or more under the vctrl path.
- Supply. Period jitter 0.4319, 0.4110 and 0.5405 ps before, 0.4308, 0.4074 and 0.5404 ps after (limit 1.5), from the settling deck's mended operating point.

Random jitter in lock, and the low-noise tail lines
---------------------------------------------------

The estimate now comes from the loop as it is in lock, for each N at its own band, trim and lock voltage, and device by device (design review DR-23). The Loop model note, section Random jitter estimate, gives the method. Every figure in this entry is an estimate from the loop model with densities that the model bench measured (``signoff sim signoff/pll.toml model --corner C``, extracted ring, other blocks schematic with estimated wires), worst N first.

*Before the redesign.* With the first V-to-I converter and bias cell, the estimate was 11.14 ps at tt (N = 24), 10.10 ps at slow (N = 24) and 10.60 ps at fast (N = 32). The tt run was made before the pump's devices got a side of their own in the parameter file, and the model was run again on its densities. The slow and fast runs are of 0f35c7a.

.. list-table:: Share of the variance at the worst N before the redesign (%)
   :header-rows: 1

   * - Group
     - tt
     - slow
     - fast
   * - tail_diodes
     - 36.7
     - 39.3
     - 45.5
   * - ring_stages
     - 22.8
     - 15.7
     - 16.5
   * - bias_cell
     - 18.9
     - 20.2
     - 13.5
   * - split_pair
     - 8.7
     - 10.2
     - 11.7
   * - reference_mirror
     - 6.4
     - 7.0
     - 5.3
   * - ring_tails, sampled_gate, pump, r1
     - 2.2, 2.0, 1.6, 0.7
     - 2.4, 1.9, 2.5, 0.7
     - 2.7, 2.6, 1.4, 0.8
   * - largest devices
     - XMdb 25.3, XMda 11.4, bias R1 8.4, ring load Rl1p 6.6, XMps1 5.2
     - XMdb 27.1, XMda 12.2, bias R1 8.8, XMps1 6.2, bias MP2 5.3
     - XMdb 33.4, XMda 12.0, XMps1 7.0, bias R1 6.2, ring load Rl1p 4.4

Thermal noise gave about 60 % of XMdb's share and flicker the rest, so longer diodes alone could not remove it. The cross tail line carries the least current, so its diode has the lowest gm and turns the noise of every source on that line into the largest voltage, which four tails mirror in phase.

.. list-table:: Design attempts, worst N (ps)
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - slow
     - fast
   * - 1
     - V-to-I at four times its current, every device after the reference diode four times its size, diodes 16/0.5 um (1:1.1 into the tails)
     - 7.48 (N 24)
     - 7.48 (N 24)
     - 8.10 (N 32)
   * - 2
     - attempt 1, and the ring mirror's gate behind 200 kOhm rppd and 10 pF, with a timed bypass
     - 6.49 (N 24)
     - 6.58 (N 24)
     - no estimate
   * - 3
     - V-to-I at eight times its current (diodes 32/0.5 um, 1:0.55), 10 pF on the 0.575 V tap, the ring mirror's gate behind 1 MOhm rhigh and 2 pF
     - 6.02 (N 24)
     - 5.88 (N 24)
     - 6.22 (N 24)

Attempt 1's tt figure comes from a run made before the pump's devices got a side of their own, with the model run again on its densities. In attempt 2 at fast, the kick runs needed three retries for a time step too small, and the one of N = 28 then read the ring at 449 MHz, so that corner gave no estimate. Attempt 3 is the design. It meets 8 ps with more than 20 % margin at every corner and meets the stretch row's 6 ps at slow only.

*Failure.* Attempt 2 slowed the start. The bias cell's currents settled 963 ns after enable at tt and 1291 ns at slow, against 159 and 195 ns before, and the model's cold lock grew from 9.06 to 10.17 us at tt and to 10.75 us at slow.

*Cause.* The bypass holds the filter's 10 pF on ``pg`` while the core starts, so the core's 10 uA diode must pull about 10 pC through a volt.

*Fix.* The filter's capacitor is 2 pF and its resistor 1 MOhm of rhigh, for about the same pole. The bias settles in 456, 630 and 306 ns at tt, slow and fast, and the cold lock is at most 9.42, 9.69 and 8.98 us.

*Failure.* A first version of attempt 3 also doubled the diodes' length (64/1 um, for flicker) and kept the input pair at 320 um. Its bands tuned less: band 8 moved by 13 % over the window against 17 % before, and band 31 sat 4.6 % higher at V_lo. The band overlap and the drift headroom depend on that tuning.

*Cause.* The pair at twice its current density and the diodes at a different length from the tails changed both the split and the mirror ratio.

*Fix.* Every device after the reference diode is scaled at the same current density and length, so the tuning stays as it was. The input pair then puts 0.59 pF on vctrl instead of 0.08 pF, and the model bench now measures that capacitance at every corner and adds it to C2 (phase margin 54.8, 55.6 and 53.1 degrees at tt, slow and fast, against 50).

*Failure.* The first runs in lock held the follower's gate through 1e12 H in the kick run too. At N = 24 and tt the transient failed at its first time point after the operating point (the npn13G2 thermal node), and with 1e3 H it ran but its blank slots read 140 to 540 fs.

*Cause.* Between refreshes the gate floats on the hold, so the rail kept settling through the whole run after the ring started. The inductor's companion conductance at 1e12 H also left the hold's row nearly empty in the transient's matrix.

*Fix.* The kick run alone holds the gate on the regulator's bypass (reg_fast high), as before. It measures the ring's sensitivities, which the gate's state does not change. Every ``.noise`` run takes the locked state.

*Failure.* In the same runs the kick at N = 32 read 42 ps/fC, seventy times the usual figure.

*Cause.* Each kick's fit counted half periods from the kick's own time. One kick fell almost exactly midway between two crossings, the crossings before it rounded one way and those after it the other, and the fit took half a period into that kick's step.

*Fix.* The half periods are counted from the first crossing of each fit. A test places a kick just off the midpoint with a step that carries the crossings across it, and fails on the old count.

*Failure.* The pump's share rose from about 2 % to 35 % when the pump's run was split by device.

*Cause.* The model scaled only the source named ``pump`` by the pump's conduction share in lock. The devices of the pump's run carry their own names.

*Fix.* The parameter file holds the pump's run as a side of its own (``pump``), and the model scales every source of that side.

*Failure.* The first runs took each N's band from the ring table's nearest band. At tt, after attempt 3, the table gave band 22 for N = 24 where the controller picks band 21, and the model refused the densities.

*Fix.* The model bench runs the model's cold start at every N first and takes the noise runs at the band, trim and lock voltage that it ends in. The model checks that the densities were taken in the band that it is given.

*Kick method against a transient.* A development run checked the kick method once against a seeded transient of the free-running extracted ring at tt (band 10, vctrl 0.5678 V, 1540 MHz), with ``benches/dev/kick_check.py`` on the model bench's decks of the CI run of d3381cd, before the redesign, which left the ring as it was (``python3 benches/dev/kick_check.py RUN WORK --seeds 9``, where RUN is the model bench's tt folder). The stage's noise at its balanced point comes 99.7 % from eight devices (the signal pair 72 %, the loads 13 %, the cross pair 10 %, the tails 4 %), and each of the eight outputs took an independent ``trrandom`` current of 21 pA/rtHz. Nine seeds of 250 cycles each gave a timing variance of 2.75e-25 s^2 per cycle against the kick method's 3.90e-25 s^2 for the same sources (with the kick run at a 2.96 ps step and one kicked node in each stage). Over the first ten cycles the transient gives 0.90 of the kick method's variance, and a fit over 1 to 84 cycles gives 0.71 +- 0.09, which falls with the range. A single 2 fC kick with no noise kept its phase step within 2 fs for 58 cycles, so the fall at long range is most likely statistical. The kick method may therefore overstate the ring's own share by 10 to 30 % in variance. The run took 9061 CPU s. The same run found that the model bench's kick deck, at 11.84 ps, reads 0.604 ps/fC where a 2.96 ps step reads 0.587 ps/fC (6 % less in variance), with a floor of 9 fs against 68 fs.

*What remains.* Half the variance is now the ring's own stages (47 to 51 %): its load resistors, signal pairs and tails. The tail diodes give 17 to 19 %. More margin would need more ring current or a wider loop, and neither was tried. The V-to-I takes 1.75 mA more from the rail, about 5.8 mW at 3.3 V, and the rail sits about 25 to 35 mV lower with the larger load (the follower's 19 mV a milliampere).

*After the review.* The review of the change (design review DR-26 to DR-29) corrected attempt 3 without changing its aim: the split pair's degeneration is eight of the first 0.5/13 um rppd (1.73 kOhm, where one 4/13 um strip came to 2.0 kOhm and cut the tuning by about 11 %), the filter's C2 is 1.24 pF so that vctrl carries about 2 pF with the V-to-I's input as before, the 0.575 V tap carries 4 pF instead of 10 pF so that it follows the rail within 0.4 us at start, and the bias cell's timer is also emptied by the core's start-up kick. The benches that put the filter on vctrl now hold the real V-to-I there too (the loop bench's settling run and the pump's pulse decks), and the regulator bench loads the rail with the 8.2 mA that the PLL draws.

*Failure.* The CI run of ef477bf, the design with these corrections, failed at slow: the model and loop benches' deck for band 31 stopped in every retry, in gmin stepping and then in source stepping, with the driver nets at NaN.

*Cause.* The same stall in gmin stepping that the entry "Operating points that stalled in gmin stepping" describes. The ring band decks did not hold the driver nets, and with this design the stall reached them at slow.

*Fix.* The ring band decks and the kick run hold the shared driver nets at vdd and 0 V through the operating point (``closedloop.held_levels``), as the divider and spur decks do. The failing deck then ran.

*Final figures.* The CI run on a clean clone of b542f71 (empty HOME, a copy of shared beside it) took 1577 s and ended SIGNOFF OPEN for the PLL, with 46 of its 48 spec items passed in 1250 s and all three planted faults caught in 298 s, and SIGNOFF PASS for the ring. The two open rows are pump_pulsed_match and pump_static_error. One deck ran twice (the supply bench's probe at slow, after a time step too small), and the benches took 8992 CPU s. The random jitter estimate is 6.08 ps at tt, 5.85 ps at slow and 6.16 ps at fast, each at N = 24, so ``random_jitter`` is met with more than 20 % margin at every corner and the stretch row at slow only. The phase margin is 57.16, 58.22 and 55.00 degrees, the cold lock 9.50, 9.81 and 9.17 us, the power 26.77 mW at tt (20.68 mW before), and the drift headroom 4.41, 4.78 and 4.16 % (5.64, 4.20 and 5.73 % before). The supply bench's period jitter fell from 0.43, 0.41 and 0.54 ps to 0.18, 0.15 and 0.23 ps, and the regulator's rail error rose to 1.39, 2.36 and 0.54 % with the larger load (limit 5 %). Every row met before is still met, and the datasheet and README give every figure of the run.

*Release check.* ``signoff run signoff/ring.toml --release`` on b542f71 ended SIGNOFF PASS. ``signoff run signoff/pll.toml --release`` on the same commit ended SIGNOFF FAIL: 46 of the 48 spec items passed, with the same figures as the CI run (random jitter 6.08, 5.85 and 6.16 ps), and the planted faults were all caught, but a release allows nothing open, and pump_pulsed_match (9.84 % at slow against 5 %) and pump_static_error (61.07 ps at fast against 30 ps) are unmet. Both rows have three recorded attempts (section Pulsed pump current at the ends of the window). What stands in the way of a release is therefore the pump's switch hand-over at V_hi, or, failing a fourth design, the out_of_reach record of these two rows, which is set in the specification's limits outside the project. No other row or check stands in the way.

*Last CI run.* The supply bench's probe deck at slow stopped at its first time point in every CI run of this design and passed only on its retry. It now holds the driver levels through its operating point, like the other decks. The CI run on a clean clone of 8384f33 took 1573 s with no deck run twice (8984 CPU s in the benches) and ended as the run of b542f71: SIGNOFF OPEN for the PLL with 46 of 48 spec items passed and all planted faults caught, SIGNOFF PASS for the ring. Every figure was the same except the supply bench's period jitter, 0.173, 0.151 and 0.226 ps at tt, slow and fast.

Output gated before a code moves
--------------------------------

A recalibration by register, a ratio write or 1024 reference cycles out of lock lowered out_en and set band 16, V_mid and the new div_sel on the same reference edge. The review held that the last clk_out periods could then run in the new band, up to 17 % short (design review DR-31). The sequencer now has a gate phase: out_en falls first, and band, force and div_sel move two reference cycles later. out_en also waits one cycle in the run phase, so it never rises in the cycle after a code change. A check after every logic bench case asserts both rules from the traces. The old sequencer failed it in four cases (ratio_write, recalibrate_bit, drift_out_of_lock and registers), and so did a gate of one cycle. The ratio-write and recalibration cases used to require the search to start within two periods of the write, which the gate phase moves by design. They now check that out_en falls on the write and that the search starts two cycles later.

The gating bench (``signoff sim signoff/pll.toml gating --corner C``, extracted ring, pll_outbuf into 200 fF) ran both orders at N = 24 and 32 at tt, slow and fast on commit a7946d4. out_en falls 20 ps after the falling edge of clk_int on which the gate's flop samples it, which gives a same-edge band step the most chance to shorten a passed pulse. The shortest clk_out period over the mean period before the event was:

.. list-table:: Shortest clk_out period over the nominal, worst of N = 24 and 32 (gating bench, a7946d4)
   :header-rows: 1

   * - Order
     - tt
     - slow
     - fast
   * - band step on the same edge as out_en's fall
     - 0.9995
     - 0.9995
     - 0.9984
   * - band step two reference cycles later (the controller's order, row output_gate_period)
     - 0.9995
     - 0.9995
     - 0.9996

The short periods that the review expected do exist at clk_int, and they are deeper: where band bits move both ways (band 14 to 16 at slow) the ring runs up to 1.75 times fast for about 2.5 ns (shortest clk_int period 0.57 of nominal). They did not reach clk_out in either order, because the clk_int edge of the last pulse that the gate passes came 308 to 418 ps after the band step and moved by at most 1.1 ps. The step moves clk_int edges by more than a few picoseconds only from about 0.8 to 1.5 clock periods after it, and by then the gate is closed. The same-edge margin therefore holds only while out_en and the band bits leave the controller together. A band step ahead of out_en was not run, and the controller's order keeps two reference cycles between them.
