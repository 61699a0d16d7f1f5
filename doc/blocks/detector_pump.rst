Phase detector, charge pump and loop filter
===========================================

``pll_pfd`` compares the reference with the divider output and drives ``pll_pump`` with complementary up and dn pulses. The pump steers a trimmed current into the loop filter ``pll_filter`` or into a dummy node held at vctrl. The detector also flags the sign of a phase error outside its lock window and raises ref_lost when the reference stops.

Phase-frequency detector
------------------------

The core is two kit flip-flops (sg13g2_dfrbp_1) with D tied high, clocked by the buffered ref and div. A NAND of the two outputs clears both through an sg13g2_dlygate4sd2_1 and an and3 that also takes rst and the timeout. The delay gate and the and3 add about 260 ps after the NAND at tt (about 190 ps at fast). Both pump halves are therefore fully on before the reset, and there is no dead zone. In lock, up and dn are both high for the reset overlap (see the results table).

The pump needs each pulse with its complement. The kit flip-flop makes Q_N one inverter ahead of Q, so up is an inverter on Q_N and upb an inverter on Q. The two then switch within one gate delay of each other.

Lock window
^^^^^^^^^^^

early samples (up and not dn) on the reference edge, and late samples (dn and not up) on the divider edge. Each sampling clock is its input delayed by two sg13g2_dlygate4sd3_1 (about 0.72 ns at tt). A flag is therefore set when its own pulse has run alone for longer than the delay less the clock-to-Q time, about 0.5 ns at tt. In lock both pulses rise together, so neither flag can be set, whatever the reset overlap.

.. list-table:: Meaning of the flags
   :header-rows: 1

   * - Flag
     - Set when
     - Loop action
   * - early
     - the reference edge comes more than about 0.5 ns before the divider edge (divider late)
     - up pulses, the ring is sped up
   * - late
     - the reference edge comes more than about 0.5 ns after the divider edge (divider early)
     - dn pulses, the ring is slowed down

Each flag is a flip-flop output and holds its value for one cycle of its own clock. rst clears both.

This departs from the plan, which placed the sampling edge at a replica of the reset path plus about 0.3 ns. With the combined condition the sampling time no longer has to follow the reset. It sets the width of the lock window, and it must stay well below the 1 ns offset that the flags must catch. With the measured reset overlap, a replica of the reset path plus 0.3 ns is about 0.96 ns at tt and 1.24 ns at slow, which would miss a 1 ns lag at slow.

Reference timeout
^^^^^^^^^^^^^^^^^

Every reference edge, rising or falling, makes a pulse of about 360 ps (an xor2 of ref and its delayed copy). The pulse empties a 0.5 pF cap_cmim through an lv nMOS. A 52 kOhm rppd from vdd recharges it, and ref_lost rises when the capacitor passes the threshold of an inverter, about 20 ns after the last edge at tt. Because both edges retrigger the timer, the timeout is only required to exceed half a reference period (10.4 ns), which leaves room for the spread of rppd, cap_cmim and the inverter threshold. The timeout behaves the same whether the reference stops high or low. The timer ignores rst.

ref_lost clears both detector flip-flops and holds them cleared while it is high. The pump takes ref_lost directly and tri-states. At power-up the timing capacitor starts charged, so ref_lost is high until the first reference edges arrive.

.. list-table:: pll_pfd ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V
   * - ref, div
     - input
     - reference and divider clocks, rising edges compared
   * - rst
     - input
     - high holds the detector cleared (flags too)
   * - up, upb, dn, dnb
     - output
     - pump drive and complements
   * - early, late
     - output
     - lock window flags, see above
   * - ref_lost
     - output
     - high when no reference edge came for about 20 ns

Charge pump
-----------

The pump is built from 2.5 uA units. A unit is one current source with a series switch, and every mirror in the cell, including the iref diode, is made of the same units. Trim bit k switches 2^k units on the down side and 2^k units on the up side, so Icp is code × 2.5 uA for code 1 to 31 with trim4 as the MSB.

The lv nMOS sources still change by about 15 %/V at l = 4 um, so they are cascoded. The reference diode is a low-voltage cascode mirror, which holds every nMOS source at the same drain voltage (about 0.2 V) and lets vctrl go down to about 0.3 V. The cascode gate bias is made from iref through a plain mirror. An earlier version fed it from the up-side pMOS bias, and that loop has a second stable state at zero current, which the DC solver found.

The up current comes from pMOS units whose diode is fed by a cascoded nMOS branch of four units, so the up and down currents are set by the same nMOS density. The lv pMOS sources are flat within about 1.5 % over the window without a cascode.

Each current is steered by a pair of minimum-length switches, either to vctrl or to a dummy node. A follower with an nMOS input pair in weak inversion holds the dummy node at vctrl, and 1 pF on the dummy node carries the charge of short pulses. The follower sinks or sources only its 10 uA tail. During a long single pulse (frequency acquisition) the dummy node therefore drifts towards a rail, and the first short pulses after it carry a small charge-sharing error.

The steering gates are a nor2 and a nand2 on each side. en low or ref_lost high turns both output switches off and both dummy switches on, which is the tri-state. The down dummy gate is driven one buffer late. The hand-over between the two nMOS switches of a pair then overlaps instead of leaving a gap, in which nsum would sag and be refilled from vctrl.

Forced levels
^^^^^^^^^^^^^

force1 and force0 select one of three levels for the C1 plate vc1, and a transmission gate ties vctrl to vc1 while a level is forced. The levels come from a current of 150 × iref (about 1.5 mA) that flows straight into vc1 and down an rppd string of about 530 Ohm. lv nMOS switches at the bottom of the string bypass its lower segments to select V_lo or V_mid, and a thick-oxide nMOS at the foot of the string isolates it. Every switch therefore has its source near vss and its full gate drive. A forced step settles with a time constant of the selected string resistance times C1, about 15 ns for V_mid.

Because pll_bias makes iref nearly inversely proportional to rppd, the levels do not follow vdd or the resistor corner. Icp and the measured gain between V_lo and V_hi both scale with iref, so the trimmed loop gain does not depend on iref either. The current flows only while force is not 00. When force is 00, the source and the isolation switch are off and vc1 and vctrl are released.

.. list-table:: Force codes
   :header-rows: 1

   * - force1 force0
     - Level
   * - 00
     - off, vctrl and vc1 released
   * - 01
     - V_lo, 0.35 V
   * - 10
     - V_mid, 0.575 V
   * - 11
     - V_hi, 0.80 V

.. list-table:: pll_pump ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V
   * - up, upb, dn, dnb
     - input
     - from ``pll_pfd``
   * - en
     - input
     - low tri-states the output
   * - ref_lost
     - input
     - high tri-states the output
   * - trim0 to trim4
     - input
     - current code, trim4 is the MSB
   * - force0, force1
     - input
     - forced level, see above
   * - iref
     - input
     - iref_pump, 10 uA into a cascoded nMOS diode, port at 0.34 to 0.36 V over the corners
   * - vctrl
     - output
     - pump output, filter node
   * - vc1
     - output
     - C1 plate, driven only while forcing

Loop filter
-----------

``pll_filter`` holds R1 (12 kOhm rppd, w = 1 um) from vctrl to vc1, C1 (40 pF, four 10 pF cap_cmim) from vc1 to vss and C2 (2.5 pF cap_cmim) from vctrl to vss. The C1 units may be split further when the cell is drawn.

Testbenches
-----------

You run the benches from the repository root with ``signoff sim signoff/pll.toml detector --corner tt`` and ``signoff sim signoff/pll.toml pump --corner tt``. The measurement functions are tested with ``python3 -m pytest tests/test_detector_measures.py tests/test_pump_measures.py -q``.

The ``detector`` bench drives ref, div and rst through sg13g2_buf_2. Each pump input is loaded by the gate it drives in ``pll_pump`` (a nand2, a nor2 or, for dn, a buf_1), ref_lost by the pump's nand2b and one inverter, and early and late by one inverter each. It runs three transients:

- 2 settling cycles and 20 cycles in lock, 3 cycles with the divider 1 ns late, 3 cycles with the divider 1 ns early, then the reference stops high,
- case A, the reference stops low for 200 ns while the divider runs, then returns, with rst low,
- case B, the same dropout with rst raised 40 ns after the last edge and released half a period after the divider is restarted. The restarted divider's next edge comes 0.5 ns after the reference edge.

Flags are read half a period after each reference edge. The first cycle after each change of offset is not counted. ref_lost_false counts rises of ref_lost while the reference runs.

The ``pump`` bench uses ``pll_bias`` for iref, with its other outputs loaded by diodes. The current sweeps hold vctrl with a source from 0.35 to 0.80 V in 25 mV steps, with up alone and dn alone held on through kit buffers. The force run switches from V_lo to V_mid at 20 ns and to V_hi at 250 ns with the filter attached and en low. force_settle_ns is the time from the force1 edge until vctrl stays within 5 mV of the settled V_mid.

Results
-------

.. list-table:: Detector results (bench detector, schematic with estimated wires)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - inlock_flags
     - 0
     - 0
     - 0
     - 0
   * - offset_flags_missed
     - 0
     - 0
     - 0
     - 0
   * - offset_flags_wrong
     - 0
     - 0
     - 0
     -
   * - ref_lost_high_ns
     - 20.17
     - 24.76
     - 16.27
     - 31.25
   * - ref_lost_low_ns
     - 20.30
     - 24.90
     - 16.37
     - 31.25
   * - ref_lost_false
     - 0
     - 0
     - 0
     -
   * - reset_overlap_ns
     - 0.666
     - 0.942
     - 0.485
     -
   * - return_first_up_without_rst
     - 0
     - 0
     - 0
     -
   * - return_first_up_with_rst
     - 1
     - 1
     - 1
     -

Without rst (case A) the returning reference edge is lost, because ref_lost still clears the detector when it arrives. The next divider edge then sets dn first, about 19 ns after the return, and the loop receives a dn pulse of almost a full period. With rst held until after the divider restart (case B), the first pulse is up on a reference edge, followed by dn 0.5 ns later. The controller must therefore hold rst over the return, or the first cycle after a dropout pulls vctrl down.

.. list-table:: Pump results (bench pump, schematic with estimated wires, iref from pll_bias)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - updown_mismatch_pct (code 18, 0.35 to 0.80 V)
     - 0.81
     - 1.64
     - 0.79
     - 4
   * - icp_ua (code 18, V_mid)
     - 44.6
     - 40.1
     - 50.2
     -
   * - icp_code1_ua
     - 2.49
     - 2.24
     - 2.79
     -
   * - icp_code31_ua
     - 76.7
     - 69.0
     - 86.3
     -
   * - force_settle_ns (V_lo to V_mid, 5 mV)
     - 73.5
     - 89.3
     - 64.0
     - 150
   * - force_lo_v, force_mid_v, force_hi_v
     - 0.350, 0.576, 0.801
     - 0.351, 0.575, 0.796
     - 0.354, 0.583, 0.812
     -
   * - leak_na (en low, 0.35 to 0.80 V)
     - 1.8
     - 9.4
     - 1.6
     -

Icp follows iref_pump from pll_bias (9.9 uA at tt, 8.9 uA at slow, 11.1 uA at fast), and the trim absorbs it. The leakage at slow (85 C) comes mostly from the force current source and its header while both are off. It sets a static phase offset of about 9.4 nA / 40 uA × 20.8 ns, or 5 ps.

In lock the pump adds charge beyond the static mismatch, from the way its switches hand the current over. With the detector, pump and filter driven by aligned 48 MHz clocks and an ideal 10 uA iref (development run, not a bench), the net charge into vctrl is -0.6 fC a cycle at tt, -1.0 fC at slow and +1.6 fC at fast. This is a static phase offset of 13, 22 and 35 ps at code 18.

Design log
----------

- The first pump DC sweeps at code 18 showed the down current 5 % higher at 0.80 V than at 0.35 V. lv nMOS sources at l = 4 um and 2.5 uA a unit change by about 15 %/V. A low-voltage cascode on every nMOS source brought the down current within 0.5 % over the window.
- With the cascode bias fed from the up-side pMOS diode, the sweeps at codes 18 and 31 gave erratic currents and gmin stepping failed. The feed and the bias formed a loop with a stable state at zero current. The bias is now mirrored from iref directly.
- The first force ladder divided vdd. At the fast corner (vdd 1.26 V) V_hi came out at 0.857 V, outside the control window. The ladder is now fed by a multiple of iref.
- The iref-fed ladder first reached vc1 through transmission gates at its taps. At the slow corner a gate passing 0.7 V has about 2.4 kOhm (both devices are close to threshold, the pMOS with body effect), and V_hi had not settled 300 ns after the step. The current now flows straight into vc1 and the switches sit at the bottom of the string.
- An lv isolation switch at the foot of the string leaked about 25 nA from vc1 at tt, because lv nMOS leak about 0.1 nA/um at 0.575 V and stacking two did not help. The isolation switch is now a thick-oxide nMOS (leak below 20 pA).
- The first pump, driven by the detector with aligned clocks, put 5 fC of net down charge into vctrl every cycle, a static phase offset of 110 ps at code 18. Both nMOS steering gates were low together for about 100 ps as dn began, so nsum sagged and vctrl refilled it. A buffer now delays the down dummy gate, and the net charge is -0.6 fC at tt.
- The detector transient took 7 minutes for 400 ns with a 5 ps print step, because ngspice caps its time step at the print step. The benches use 0.2 ns.
- The detector bench takes 120 to 180 CPU seconds a corner, over its 1 minute target. Nearly all of it is device evaluation at the clock edges of about 1.2 us of simulated time (22 locked cycles, 6 offset cycles and two 200 ns dropouts). A longer time step or a looser tolerance saved under 20 %. The pump bench takes 20 to 40 CPU seconds.
