Phase detector, charge pump and loop filter
===========================================

``pll_pfd`` compares the reference with the divider output and drives ``pll_pump`` with complementary up and dn pulses. The pump steers a trimmed current into the loop filter ``pll_filter`` or into a dummy node held at vctrl. The detector also flags the sign of a phase error outside its lock window and raises ref_lost when the reference stops.

Phase-frequency detector
------------------------

The core is two kit flip-flops (sg13g2_dfrbp_1) with D tied high, clocked by the buffered ref and div. A NAND of the two outputs clears both through an sg13g2_dlygate4sd2_1 and an and3 that also takes rst and the timeout. The delay gate and the and3 add about 300 ps after the NAND at tt (about 230 ps at fast, see Reset delay below). Both pump halves are therefore fully on before the reset, and there is no dead zone. In lock, up and dn are both high for the reset overlap (see the results table).

The pump needs each pulse with its complement. The kit flip-flop makes Q_N one inverter ahead of Q, so up is an inverter on Q_N and upb an inverter on Q. The two then switch within one gate delay of each other.

Reset delay
^^^^^^^^^^^

The architecture asks for a delay of at least 150 ps between the reset NAND and the flip-flops' clear (Blocks and ports). The delay gate and the and3 carry it. The detector bench holds it with the row ``detector_reset_delay``. Its lock run probes the NAND output (``xpfd.bothn``) and the clear (``xpfd.clrn``) and prints ``reset_delay_ps``, the shortest time from a NAND fall to the next clear fall at vdd/2 over the 20 locked and 6 offset cycles. A progress line gives the range over those cycles. The probes use the net names inside ``pll_pfd``, so if you rename either net, change ``INNER`` in ``benches/pllbench/detector.py`` with it.

The planted fault ``tests/faults/detector_reset_gate.patch`` leaves the delay gate out and wires the and3 to the NAND output directly, a slip under which every other row of the detector bench still passes. The row must then fail at every corner. You check it on a copy::

    cp -r . /tmp/pll_fault && cd /tmp/pll_fault && rm -rf build
    patch -p1 < tests/faults/detector_reset_gate.patch
    signoff sim signoff/pll.toml detector --corner tt

``signoff run signoff/pll.toml`` applies the patch to a copy itself and reruns the row at every corner.

.. list-table:: Reset path (bench detector, signoff sim at each corner on the change that added the row, schematic with estimated wires)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - reset_delay_ps
     - 300.7
     - 438.1
     - 230.1
     - at least 150
   * - reset_delay_ps with the fault
     - 103.5
     - 137.2
     - 72.0
     - at least 150
   * - reset_overlap_ns with the fault
     - 0.466
     - 0.646
     - 0.338
     -

With the fault, the clear follows the NAND through the and3 alone. At the slow corner that is 137.2 ps, only 13 ps under the limit, so a slower gate in the and3's place could hide the fault there. The up and dn pulses in lock still overlap at the pump's gate inputs, by 0.15 ns (fast) to 0.29 ns (slow) less than without the fault. Whether the pump's charge then shows a dead zone was not simulated, because neither the detector bench nor the pump bench drives the pump from the detector at small phase errors.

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

Every reference edge, rising or falling, makes a pulse of about 360 ps. It is an xor2 of the two delayed copies of the reference that the lock window already uses (reft and refs), so the buffered reference refb drives the same loads as the buffered divider divb. The pulse empties a 0.5 pF cap_cmim through an lv nMOS. A 52 kOhm rppd from vdd recharges it, and ref_lost rises when the capacitor passes the threshold of an inverter, about 20 ns after the last edge at tt. Because both edges retrigger the timer, the longest gap in a running reference is its longer half period. At 40/60 duty that is 12.5 ns, against the shortest timeout of 16.5 ns (fast corner), so the detector tolerates any reference duty from 40 to 60 %. The timeout behaves the same whether the reference stops high or low. The timer ignores rst.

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

Each current is steered by a pair of minimum-length switches, either to vctrl or to a dummy node. While a pulse steers one current to vctrl, the dummy node keeps only the other one, and the next hand-over carries any droop of the dummy node into vctrl through the charge of psum and nsum (about 0.4 pF together). The droop grows with the pulse width, so it reads as a wrong pulsed current. The dummy node is therefore held on 10 pF (4.5 mV of droop in a 1 ns pulse of 45 uA), and a follower only restores it between pulses. The follower is a five-transistor amplifier with a 40 uA tail and an 80 um nMOS input pair in weak inversion, which works down to V_lo. Its pMOS mirror gate is shifted about 0.2 V below the diode's drain by one unit current through an rppd, because the lv pMOS diode drops 0.68 V at the slow corner and would leave the input pair in triode at V_hi. The shift holds over the corners because iref follows 1/rppd.

Each mV of offset between the dummy node and vctrl moves the static phase error by 5 to 9 ps. The follower's offset falls with vctrl (about +16 mV at V_lo and -1 mV at V_hi at tt), because its pair's drains differ by up to 0.45 V, and the switches' hand-over leaves more up charge as vctrl rises, so the two slopes partly cancel. One unit current out of the dummy node balances the shift branch's unit. During a long single pulse (frequency acquisition) the dummy node drifts by up to about 90 mV, and the first short pulses after it carry a small charge-sharing error.

The output switches follow up and dn, and the dummy switches follow upb and dnb. en low or ref_lost high turns both output switches off and both dummy switches on, which is the tri-state. The output and dummy switches are 8 um pMOS and 6 um nMOS. Every pulse hands the current from the dummy to the output switch and back, and any charge that psum or nsum gains or loses in a hand-over is taken from vctrl. The static phase error in lock is that charge difference over Icp, so the steering is designed for equal hand-over charge on the two sides:

- The down dummy opens one buffer (sg13g2_buf_1) after the down output switch closes. The nMOS switches sit about 0.5 V above vss and conduct only near the top of their gate swing, so without the buffer both would be off for a moment as dn starts, nsum would sag, and the output switch would then draw the difference from vctrl.
- The up gates (an o21ai and a nor3) and the down output gate (an o21ai) take their pulse on two tied inputs, so they rise through two series pMOS. Faster gates in their place (nand2 and nor2) moved the static phase error by 40 to 85 ps at the three corners.
- The 8 um up switches set the up hand-over charge equal to the down one. The switch sizes and the gate edges were chosen together in development runs of the detector, pump and filter at all three corners.

Forced levels
^^^^^^^^^^^^^

force1 and force0 select one of three levels for the C1 plate vc1, and a transmission gate ties vctrl to vc1 while a level is forced. The levels come from a current of 150 × iref (about 1.5 mA) that flows straight into vc1 and down an rppd string of about 530 Ohm. lv nMOS switches at the bottom of the string bypass its lower segments to select V_lo or V_mid, and a thick-oxide nMOS at the foot of the string isolates it. Every switch therefore has its source near vss and its full gate drive. A forced step settles with a time constant of the selected string resistance times C1, about 15 ns for V_mid.

Because pll_bias makes iref nearly inversely proportional to rppd, the levels do not follow vdd or the resistor corner. Icp and the measured gain between V_lo and V_hi both scale with iref, so the trimmed loop gain does not depend on iref either. The current flows only while force is not 00. When force is 00, the source and the isolation switch are off and vc1 and vctrl are released. A weak nMOS then pulls the node between the source and its header to vss, so that the source sees vc1 as its source with its gate 0.35 to 0.8 V above it. Left at Vgs = 0, the header and the source (1.7 mm of lv pMOS) leaked 106 nA into vc1 at the fast process at 85 °C with both supplies 5 % low.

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

``pll_filter`` holds R1 (12 kOhm rppd, w = 1 um) from vctrl to vc1, C1 (30 pF, three 10 pF cap_cmim) from vc1 to vss and C2 (1.24 pF cap_cmim) from vctrl to vss. The V-to-I's input adds about 0.59 pF to C2, so vctrl carries about 1.8 pF in all, as it did with the first V-to-I and a 1.75 pF C2. The C1 units may be split further when the cell is drawn.

The plan gave C1 40 pF and C2 2.5 pF. With those, the loop's slowest pole sits near the filter zero 1/(R1 C1), and R1 and C1 both grow at the slow corner (13.3 kOhm and 44 pF, filter AC run of the loop bench), so the phase error's last tail decayed with about 540 ns there. The settling run at slow then met the lock definition's 25 ps band only 1528 ns after the pump started, over the 1500 ns of ``lock_transistors``. C1 and C2 were scaled together, which keeps the pole 18 times above the zero and the phase margin near its optimum. In the loop model on the characterisation of each corner (N = 32, the loop bench's preset), C1 at 0.75 and C2 at 0.7 of the plan's values moved the lock time from 1583 to 1271 ns at slow, 1396 to 979 ns at tt and 1063 to 1229 ns at fast, with the phase margin at or above 54.7 degrees and the bandwidth within 2 % of before. The smaller C1 also takes less area.

Testbenches
-----------

You run the benches from the repository root with ``signoff sim signoff/pll.toml detector --corner tt`` and ``signoff sim signoff/pll.toml pump --corner tt``. The measurement functions are tested with ``python3 -m pytest tests/test_detector_measures.py tests/test_pump_measures.py -q``.

The ``detector`` bench drives ref, div and rst through sg13g2_buf_2. Each pump input is loaded by the gates it drives in ``pll_pump`` (an o21ai or nor3 with two tied inputs, and for dnb also a buf_1), ref_lost by the pump's nand2b and one inverter, and early and late by one inverter each. It runs three transients:

- 2 settling cycles and 20 cycles in lock, 3 cycles with the divider 1 ns late, 3 cycles with the divider 1 ns early, then the reference stops high. The reference runs at 40/60 duty over the first 10 locked cycles and at 60/40 over the next 10, so the longer half period is 12.5 ns in both,
- case A, the reference stops low for 200 ns while the divider runs, then returns, with rst low,
- case B, the same dropout with rst raised 40 ns after the last edge and released half a period after the divider is restarted. The restarted divider's next edge comes 0.5 ns after the reference edge.

Flags are read half a period after each reference edge. The first cycle after each change of offset is not counted. ref_lost_false counts rises of ref_lost while the reference runs, and ref_lost_duty_glitches counts those over the locked cycles at 40/60 and 60/40 duty. ref_duty_low_pct and ref_duty_high_pct are the duties of those two groups of cycles as they reach the detector, after the kit buffer.

The static phase error of the settling loop is found with ``benches/dev/static_error.py``, a development script that is not part of sign-off. It builds the loop bench's settling netlist (transistor bias cell, regulator, detector, pump and filter, with the ring and dividers as one behavioural oscillator) around a straight tuning line through the target frequency, presets trim, band and vctrl, and adds a 0 V source that senses the pump current into the filter. Run any bench at the corner through signoff first, because the script copies that run's header:

.. code-block:: sh

   signoff sim signoff/pll.toml detector --corner slow
   python3 benches/dev/static_error.py settle --corner slow --options rshunt=1e11

``settle`` steps the reference 20 to 50 ps ahead (``--error``), runs the loop for 1.2 to 1.5 us (``--stop``) and prints the mean error over the last 20 cycles at the ref and div_clk pins, and inside the detector (buffered inputs, flop outputs, switch gates). ``balance`` opens the loop, holds the reference a fixed ``--error`` ahead of and then behind the divider, and interpolates the error at which the net charge into the filter is zero. At the slow corner the operating point needs ``--options rshunt=1e11``. Runs go to ``build/dev/static``.

The ``pump`` bench uses ``pll_bias`` for iref, with its other outputs loaded by diodes. The current sweeps hold vctrl with a source from 0.35 to 0.80 V in 25 mV steps, with up alone and dn alone held on through kit buffers. The force run switches from V_lo to V_mid at 20 ns and to V_hi at 250 ns with the filter attached and en low. force_settle_ns is the time from the force1 edge until vctrl stays within 5 mV of the settled V_mid. The off-leakage row takes the same current deck with en low at 85 °C and both supplies 5 % low, at each corner's process, from a bench entry of its own (``pump_leakage``, which runs ``benches/pump.py leakage``). That entry runs the current sweeps alone, so the row's three hot runs cost about 5 CPU s each instead of a whole pump bench with its pulse decks.

The pulse decks drive the pump at code 18 from ``pll_pfd``, whose ref and div inputs come through sg13g2_buf_2, into pll_filter and the V-to-I's input (``pll_vtoi`` on its rail from ``pll_reg``), with the filter's C1 plate vc1 held by a source at V_lo, V_mid or V_hi, one deck a level so that no step disturbs the dummy node. vctrl is left to move on C2 and the V-to-I's input within each pulse (about 25 mV in a 1 ns pulse of 45 uA), as it does in the loop. Each deck runs one cycle at the first offset and then two cycles at each divider offset of -1, -0.5, +0.5 and +1 ns, and measures the second. A cycle's charge is the pump's current out of its vctrl and vc1 ports, through 0 V sources, over one reference period from 3 ns before the reference edge. The pulsed up and down currents are the slopes of charge against offset on either side of zero, and the static phase error is the offset at which the line through the two inner points crosses zero charge. The model bench takes its pulsed pump from the same decks.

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
     - 20.57
     - 25.26
     - 16.55
     - 31.25
   * - ref_lost_low_ns
     - 20.72
     - 25.50
     - 16.68
     - 31.25
   * - ref_lost_false
     - 0
     - 0
     - 0
     -
   * - ref_lost_duty_glitches
     - 0
     - 0
     - 0
     - 0
   * - ref_duty_low_pct, ref_duty_high_pct
     - 40.03, 60.03
     - 40.02, 60.02
     - 40.02, 60.02
     -
   * - reset_overlap_ns
     - 0.677
     - 0.934
     - 0.492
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
   * - cpu_s
     - 102.5
     - 98.7
     - 82.8
     -

The CPU times were taken on a shared machine and vary by about 30 % with its load. The same bench took 78 to 94 s on the idle machine before the change.

Without rst (case A) the returning reference edge is lost, because ref_lost still clears the detector when it arrives. The next divider edge then sets dn first, about 19 ns after the return, and the loop receives a dn pulse of almost a full period. With rst held until after the divider restart (case B), the first pulse is up on a reference edge, followed by dn 0.5 ns later. The controller must therefore hold rst over the return, or the first cycle after a dropout pulls vctrl down.

.. list-table:: Pump results (bench pump in the CI run of 801dbc9, schematic with estimated wires, iref from pll_bias)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - updown_mismatch_pct (DC, code 18, 0.35 to 0.80 V)
     - 0.84
     - 1.45
     - 0.89
     - 4
   * - icp_ua (code 18, V_mid)
     - 44.7
     - 40.2
     - 50.2
     -
   * - icp_code1_ua
     - 2.49
     - 2.24
     - 2.79
     -
   * - icp_code31_ua
     - 76.9
     - 69.2
     - 86.4
     -
   * - force_settle_ns (V_lo to V_mid, 5 mV), with C1 30 pF and C2 1.75 pF (before C2 became 1.24 pF)
     - 59.2
     - 73.1
     - 48.9
     - 150
   * - force_lo_v, force_mid_v, force_hi_v
     - 0.350, 0.576, 0.801
     - 0.351, 0.575, 0.796
     - 0.354, 0.583, 0.812
     -
   * - leak_na (en low, 0.35 to 0.80 V)
     - 0.66
     - 6.16
     - 1.52
     -
   * - leak_na at 85 °C with both supplies 5 % low (row pump_off_leakage)
     - 6.69
     - 6.16
     - 6.78
     - 10
   * - pulsed up, down at V_lo (uA, code 18)
     - 39.6, 37.3
     - 34.2, 34.6
     - 44.8, 44.9
     -
   * - pulsed up, down at V_mid (uA)
     - 43.1, 41.8
     - 38.3, 38.1
     - 47.0, 47.7
     -
   * - pulsed up, down at V_hi (uA)
     - 42.5, 43.9
     - 33.9, 37.5
     - 48.3, 49.8
     -
   * - pulsed_mismatch_pct, worst level (row pump_pulsed_match)
     - 6.09
     - 10.0
     - 3.26
     - 5, not met
   * - static phase error at V_lo, V_mid, V_hi (ps)
     - 7.4, 5.2, -54.4
     - -12.3, -3.2, -10.7
     - 24.5, 9.3, -63.3
     -
   * - static_error_ps, worst level (row pump_static_error)
     - 54.4
     - 12.3
     - 63.3
     - 30, not met
   * - cpu_s
     - 98
     - 88
     - 113
     -

Icp follows iref_pump from pll_bias (9.9 uA at tt, 8.9 uA at slow, 11.1 uA at fast), and the trim absorbs it. At 85 °C the leakage that is left comes mostly from the force source's drain junction and the isolation switch. With the pump tri-stated it would move the phase by about 9.4 nA / 40 uA × 20.8 ns, or 5 ps. In lock the charge between pulses, leakage and the refresh disturbance together, is under 0.01 fC a cycle at every corner (settling runs below), which is under 0.3 ps.

.. list-table:: Static phase error of the settling loop (benches/dev/static_error.py settle, trim 18, vctrl 0.6 V, N = 32, 100 ps steps)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - before the changes below (ps)
     - 55.5
     - 92.7
     - 28.0
     -
   * - after (ps)
     - 5.9
     - 7.8
     - 0.2
     - 30
   * - cpu_s after
     - 639
     - 555
     - 552
     -

The design review asks for under 30 ps at every corner. The settling runs use a straight tuning line of 480 MHz/V through 1.536 GHz at the preset vctrl, so the lock point is the same at every corner. The loop bench's own settling runs pick the band and trim at each corner, and their static errors before the change were 52 ps at tt, 83 ps at slow and 22 ps at fast.

The static error depends on the lock voltage. Development runs of the detector, pump and filter alone (an ideal iref at the bias cell's value, 20 ps steps, no bias cell or regulator) put the pump's share at -31 ps at vctrl 0.4 V at tt and fast, -34 ps at 0.75 V at fast, and within -21 to +18 ps from 0.5 to 0.7 V at every corner. Near the ends of the control window the error can therefore exceed 30 ps at the tt and fast corners.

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
- The settling loop locked with a static phase error of 55.5 ps at tt, 92.7 ps at slow and 28.0 ps at fast (``benches/dev/static_error.py settle``, trim 18, vctrl 0.6 V). Pump mismatch times the reset overlap and the leakage explain under 20 ps. Open-loop charge-balance runs (``balance``) split the rest into three causes, taken one at a time at tt:

  - The time-out's xor2 hung on refb and not on divb, so the reference reached its flop 8 ps after the divider at equal pin times. The xor now takes the delayed copies reft and refs. The balance error fell from 56.0 to 39.2 ps.
  - The pump's switch pairs handed the current over with a gap. The nMOS switches sit about 0.5 V above vss and conduct only near the top of their gate swing, so both down switches were off for a moment as dn started. nsum fell by 25 mV at tt and recovered over about 0.5 ns through the output switch, which drew the difference from vctrl. Opening each dummy one buffer after its output switch closed, and holding each output switch on for one buffer after its pulse, brought the balance error to 13.3 ps at tt and 34.0 ps at slow.
  - pll_reg loaded the reference pin with an inverter, a nor2 and its wire, which slowed the ref edge to 38 ps (20 to 80 %) against 25 ps on div_clk and delayed the detector's input buffer by about 8 ps. The one-shot's nor2 now takes the inverted reference, and the balance error at tt fell to 10.3 ps.

- Wider switches (12 um pMOS, 6 um nMOS) on top of that fix gave balance errors of -25.6 ps at fast, -7.3 ps at tt and +15.6 ps at slow. Development runs of the detector, pump and filter alone showed that error changing by about 160 ps/V with vdd at tt, and with 10 um pMOS by 56 ps between vctrl 0.4 and 0.75 V at slow. Without either buffer the vdd dependence fell to about 50 ps/V, but the gap on the down side came back at slow. The gate edges matter as much: nand2 and nor2 gates in place of the tied o21ai and nor3 moved the error by 40 to 85 ps. The pump now keeps the buffer only on the down dummy, the tied gates, and 8 um pMOS with 6 um nMOS switches. The settling loop's static error is 5.9 ps at tt, 7.8 ps at slow and 0.2 ps at fast.
- The other candidates were measured and are not causes. The pump's DC up and down currents at 0.6 V differed by -0.44 % at slow, -0.11 % at tt and +0.26 % at fast, under 5 ps with the reset overlap. The charge into vctrl between pulses, which holds the leakage of the off devices and of cap_cmim and the refresh disturbance, is under 0.01 fC a cycle at every corner. The dummy buffer holds the dummy node 3.4 mV above vctrl at tt, 1.5 mV below at slow and 7.0 mV above at fast. The settling bench drives ref and div_clk through the same kit buffer, and its source edges (50 or 100 ps) change the delay through the detector's input buffer by under 0.1 ps. The pin loads of the settling bench and of the core differ by about 1 ps of skew, so the bench was left as it is.
- The measurement itself was checked for its time step and its place. Open-loop development runs of the detector, pump and filter gave -28.1 ps with 20 ps steps, -29.4 ps with 10 ps and -31.9 ps with 100 ps at fast. The settling loop at tt gave 5.9 ps with 100 ps steps, as the loop bench uses, and 6.0 ps with 25 ps steps. The error is taken at the ref and div_clk pins at vdd/2, as the lock definition asks. With the changes above, the detector's buffered inputs see 5 ps less at tt and 7 ps less at slow than the pins.
- At the slow corner the operating point of the settling netlist fails in the bias cell's replica isolbox unless rshunt=1e11 is set, which the loop bench's retries reach on their fourth try. In an alignment run with the reference at zero delay and the oscillator at exactly 48 MHz, the reference's falling edge fell on the oscillator's edge at 31.25 ns and the run stopped with a time step too small. The development script gives the alignment run a 3.7 ns reference delay.
- DR-16 asked that the time-out never fire on a running reference at 40 to 60 % duty. The detector bench now runs its locked cycles at 40/60 and 60/40 duty. ref_lost stays low at every corner, and the duties reach the detector as 40.02 to 40.03 % and 60.02 to 60.03 %.
