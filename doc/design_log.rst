Design log
==========

Each entry is a design failure met on the way to the first closed loop: what failed, its cause, and the fix. Failures inside one block are kept in that block's note under ``doc/blocks`` (section "Design log"). This page holds the loop-level ones. Every figure names its run and comes from schematics with estimated wire loads.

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

*Fix.* The loop decks use ``gmin=1e-10``. The added conductance leaks about 0.3 nA from the 4 pF hold node, 0.07 mV/us, far below anything the loop sees. The cause inside the bias cell is still open.

Divider restart ties its phase to the first reference edge
----------------------------------------------------------

*Failure.* ``pll_divm`` comes out of the operating point with its arm flop clear, so the first reference edge releases the counter. Moving the reference by a delay then moved the divider with it, and no phase step could be set from the reference source.

*Fix.* The transistor run gives one early reference edge that releases the divider, and starts the regular edges one period later at a delay measured in an alignment run with the pump off. The controller will pulse ``sync`` once at start-up, since on silicon the arm flop's power-up state is random.

KLU breaks the HBT transient
----------------------------

*Failure.* With ``.option klu`` the ring characterisation stopped at 1 ns with "timestep too small" in an npn13G2 of the ring (band 13, tt). The same deck ran with the default sparse solver.

*Fix.* No bench deck uses KLU.

Bench CPU time over its target
------------------------------

*Failure.* Every bench that holds the ring, the bias cell and the regulator is far over the CPU time the plan gave it. In the CI run at the end of this work the ring bench took 1225 s (tt), 1365 s (slow) and 2637 s (fast) against 3 minutes, and the loop bench about 3000 s a corner against 20 minutes. The detector (125 to 142 s) and divider (100 to 137 s) benches are about twice their targets. The cause is the device count (about 10 us of CPU for each PSP evaluation, 600 to 1100 devices a deck) and, at the fast corner, runs that stop on a time step too small in the kit's npn13G2 and isolbox models and are tried again with a shunt and a shorter step.

*Fix.* Not yet. The loop bench runs its settling and transistor runs side by side, and its settling run tries KLU first, which halves it. Lighter decks for the ring sweep are the next step.

Whole-transistor divider chain miscounts at the fast corner
-----------------------------------------------------------

*Failure.* In the CI run at the end of this work, the ten-cycle transistor run at the fast corner counted 16 divider edges too many and moved the control voltage by -281 mV against a divider that lagged by 0.93 ns. Its div_clk ran at about 144 MHz (a 7 ns period) in the alignment run too, before the pump started, so the fault is in the divider chain and not in the loop. The divider bench, with a stand-in ring, divides correctly at the fast corner, and the settling run, with behavioural dividers, locks in 984.6 ns there.

*Fix.* Not found yet. The loop bench now prints no lock time for a corner whose transistor run miscounts or corrects with the wrong sign, so the settling run alone can't claim lock there. The next step is a divider bench driven by the real ring at the fast corner.

CI wall time
------------

The CI run at the end of this work took 4822 s on 8 cores, against the 30 minutes that CI aims at. The fast corner's ring and loop benches set it, with about 44 and 76 CPU minutes, most of it in retried runs.
