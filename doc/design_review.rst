Design review
=============

The plan was reviewed against the specification before design work started, by working concrete cases through it at the worst corner. A second reading of the plan added the cases R2-1 to R2-4. A review of the first transistor loop, by reading its netlists and the waveforms of a whole CI run, added DR-12 to DR-20. A review of the controller, the loop model, the drawn ring and the noise and spur work, which read the netlists, the benches and the figures of a whole CI run on a clean clone and ran the loop gain and the noise of the ring's tail lines again, added DR-21 to DR-25. A review of the low-noise change (commit 520cf6b: the V-to-I at eight times its current and the filtered ring reference), by reading its netlists, benches and notes against the specification and the plan, without simulating, added DR-26 to DR-29. It was made after the change and before the change's CI run was judged. A review of the low-noise design and the mended pump, against a whole CI run on a clean clone, added DR-30 to DR-33. A review of the power-up change (the port ``iref_ok`` between ``pll_bias`` and ``pll_reg``, rail_ok against it, the sequencer's gate phase and the model's supply ramp), made by reading the specification, the architecture, the netlists' and the sequencer's diffs and the notes, without simulating, and before the change's CI run was judged, added DR-34 to DR-41. Each row gives the failing case, its severity, the fix that was taken, and the test or run that covers it. Where no test covers a case yet, the row says "not yet" and names the row or record that will.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The lock detector sampled up or dn alone shortly after the reference edge. Both stay high for the reset overlap in lock (0.55 to 1.2 ns), so the flag read late on every cycle and lock was never declared.
     - high
     - Sample up and not dn on the reference edge, and dn and not up on the divider edge, each delayed by a replica of the reset path plus about 0.3 ns.
     - ``detector`` bench rows ``detector_lock_flags`` and ``detector_offset_flags`` at every corner
   * - DR-2
     - With the follower's body on vss its threshold rose by about 0.4 V at 1.8 V of source, so the gate needed more than the 3.135 V supply at the slow corner.
     - high
     - Follower and replica in an isolbox with body tied to source, gate reference about 2.75 V.
     - ``regulator`` bench rows ``regulator_gate_headroom`` and ``regulator_rail_error`` at every corner
   * - DR-3
     - A fixed start-up wait could not see a late 3.3 V supply. The band search counted a dead ring, ended at the top band with code 31 and never recalibrated, and the output was not gated.
     - high
     - rail_ok from the regulator with a time-out, retry on a zero count, restart when rail_ok falls, out_en low until lock.
     - ``logic`` bench cases ``supply_late``, ``supply_timeout``, ``supply_dip`` and ``zero_count``
   * - DR-4
     - Binary search left the lock point up to a band step from the band centre, so drift after calibration or a ratio write pushed the control voltage out of the window with nothing to recalibrate.
     - high
     - Nearest-band selection, recalibration on a ratio write and after 1024 cycles out of lock, and the row lock_over_temperature.
     - ``ring`` bench row ``lock_over_temperature``; ``logic`` bench cases ``ratio_write``, ``recalibrate_bit`` and ``drift_out_of_lock``
   * - DR-5
     - The first band set missed 1.152 GHz at the fast corner and left 3 % at the slow top.
     - high
     - 32 bands, 0.87 to 2.35 GHz at the typical corner on the extracted ring.
     - ``ring`` bench rows ``output_coverage_low`` and ``output_coverage_high`` at every corner, on the extracted ring, and ``ring_reach_drawn`` of the ring's own configuration
   * - DR-6
     - At a dropout the dn pulse pulled the control voltage down by up to 0.77 V, the V-to-I moved all current to the cross-coupled pairs and the ring latched, so the divider-clocked detector never turned the pump off.
     - high
     - V-to-I clamp (signal pairs keep at least 30 % of the current) and a reference time-out in the detector.
     - ``ring`` bench row ``ring_latch_free`` (every band at 0 V and 1.2 V); ``detector`` rows ``detector_timeout_high`` and ``detector_timeout_low``; ``model`` bench's DR-6 case (a dropout near V_lo with code 31) in the ``relock`` row at every corner
   * - DR-7
     - Loss of reference seen through the divider clock took about 42 ns, and relock took up to 2.02 us at the low end of the loop-gain window.
     - high
     - The reference time-out in the detector, so the frequency error at return stays under 0.5 %.
     - ``detector`` time-out rows; ``model`` bench row ``relock`` at every corner, with the DR-6 case near V_lo
   * - DR-8
     - The closed-loop bandwidth was 2.74 MHz, not 2.3 MHz, and trim error with the chord gain of an S-shaped V-to-I pushed it to 3.5 to 4.1 MHz.
     - high
     - C1 40 pF, Icp·R1 0.53 V, 64-cycle gain counts, V-to-I linear within 10 % near V_mid, bandwidth from the local gain. C1 is 30 pF and C2 1.75 pF since the work on DR-20 (see the design log, "Zero tail at the slow corner").
     - ``ring`` bench rows ``ring_gain_linearity_low`` and ``ring_gain_linearity_high``; ``model`` bench rows ``bandwidth_min`` and ``bandwidth_max`` at every corner
   * - DR-9
     - The CPU budget counted each bench once. With three corners, eight spur samples and faults at every corner it exceeded the time that CI has.
     - high
     - A budget of 170 CPU minutes with real run counts, a 2.0 us loop run, faults on short benches, and the two-run form if the transistor loop passes 20 CPU minutes.
     - ``loop`` bench prints its CPU seconds; CI wall time in the design log
   * - DR-10
     - The static phase offset is the up and down mismatch times the reset overlap. At 10 % and 1.1 ns it exceeds the lock definition's 100 ps.
     - medium
     - Up and down currents match within 4 % over the control window at every corner.
     - ``pump`` bench row ``pump_match`` (DC currents) at every corner, and the pulsed currents under DR-22
   * - DR-11
     - The ring's 1.6 V common mode straight onto thin-oxide clock switches of the divider puts 1.8 V across gate and body, and leaves an off switch above threshold at -40 C.
     - medium
     - Level-shift or AC-couple the divider's clock input.
     - ``divider`` bench row ``divider_lv_stress`` at every corner
   * - R2-1
     - A reference dropout inside the 64-cycle gain window freezes the sequencer while the counter on cnt_clk keeps counting. The count difference grows tenfold, the code drops from 18 to 2, passes both validity checks, and the loop locks at a tenth of its gain, which nothing recalibrates.
     - high
     - The controller latches ref_lost during calibration and restarts calibration when the reference returns, discarding the count.
     - ``logic`` bench case ``dropout_in_gain_count``, and the planted fault ``logic_dropout_latch`` that it catches
   * - R2-2
     - The divider restart had no reference input, and its sync came from logic clocked by its own output, so a restart aligned nothing. After a 2 us dropout the phase can be 10 ns off, which takes longer than 2 us to settle at the low end of the gain window.
     - high
     - pll_divm gets a ref input. While sync is high the count is held at a preset, and the first reference edge after sync falls, synchronised to cnt_clk, releases it with the preset cancelling the synchroniser latency.
     - ``divider`` bench row ``divider_restart`` (release-to-edge delay for M = 6, 7, 8); the model's restart residual of one cnt_clk period, lagging and leading, in the ``relock`` row
   * - R2-3
     - After a dropout the first returning reference edge arrives while the detector is still held in reset, so the next divider edge sets dn. With the divider restarted just after a reference edge, dn then stays high for nearly a whole period and the loop pumps down although the edges are aligned.
     - high
     - The controller drives the detector's rst, keeps the detector in reset and the pump off until the divider has restarted, and releases them in the middle of a reference period so that a reference edge comes first.
     - ``detector`` bench figures ``return_first_up_without_rst`` and ``return_first_up_with_rst``; ``logic`` bench cases ``dropout_2us`` and ``dropout_50us`` (detector released on a reference edge)
   * - R2-4
     - With the reference away for a long time (100 ms at 85 C), no refresh pulse arrives and the follower's hold gate drifts by leakage, so the rail can sag until the ring stops or rise until the thin-oxide devices on it are overstressed.
     - medium
     - After 3072 cnt_clk periods without reference (8.0 to 10.7 us, see DR-17), the controller's long-dropout timer closes the refresh switch through reg_fast, so the bias cell drives the gate until the reference returns.
     - ``regulator`` bench figure ``hold_leak_mv_per_us`` (the hold's drift without reference); ``logic`` bench case ``dropout_50us`` (reg_fast raised after about 8 us, then relock)
   * - DR-12
     - At the fast corner the ring's single-ended swing was about 0.225 V (PTAT tail current, low rppd at -40 C), and ``pll_div4`` did not divide it. In the whole transistor loop the divide-by-4 output free-ran near 1134 MHz, so the ten-cycle run miscounted by 16 edges and moved vctrl the wrong way.
     - high
     - The first stage of ``pll_div4`` runs its latches at 0.1 mA into 2.8 kOhm instead of 0.4 mA into 750 Ohm, so that it divides a swing of about 0.15 V, and the divider's tail current is PTAT plus CTAT over rppd. The ring's tail stays PTAT, because a tail that tracks rppd raised the ring's drift from -40 to 85 C from 1.0 to 4.6 %. The ring's swing must be at least 1.5 times the smallest swing at which ``pll_div4`` divides.
     - ``divider`` bench rows ``divider_count`` and ``divider_sensitivity`` at every corner, and at slow with -40 C in the design log; ``ring`` bench figure ``swing_min_v``; ``loop`` bench rows ``loop_transistor_count`` and ``loop_transistor_correction`` at fast
   * - DR-13
     - The divider bench drove ``pll_div4`` from an ideal stand-in ring of at least 0.3 V with ideal bias sources and an ideal rail, and passed at every corner. That hid DR-12.
     - medium
     - The divider bench drives the chain from the real bias cell, regulator, V-to-I converter and ring, in the bands that selection picks, and steps the ring's own swing down through its tail current for the sensitivity.
     - the ``divider`` bench itself
   * - DR-14
     - The CPU budget was about ten times too low. The ring bench took 16 to 44 CPU minutes a corner and the loop bench about 50, and CI took 78 minutes on 8 cores.
     - high
     - Decks run side by side in their own folders, each with a time step from the highest frequency in it. The ring bench holds vctrl and sweeps the bands, and holds a band only for the local gain. The loop bench has no alignment run and starts its transistor run first.
     - ``cpu_s`` printed by every bench; CI wall time and each bench's CPU time in the design log
   * - DR-15
     - Decks with the ring at a 13 ps step stopped with "timestep too small" at the fast corner and were retried, which doubled that corner's CPU time.
     - medium
     - The cause was the first stage of the old ``pll_div4``. Once a step fails there, the npn13G2 self-heating model returns NaN to the temperature limiting, and every shorter retry fails. The revised divider runs at 13 to 16 ps without a rejected step, and the benches keep their steps at or below 15 ps.
     - ``retries`` printed by every bench that runs a deck
   * - DR-16
     - A reference at 40/60 duty leaves a gap of 12.5 ns between edges, against a time-out of 16.3 ns at the fast corner, and the plan gave the time-out after one edge only.
     - medium
     - The time-out is retriggered by both edges of the reference and lies within 0.75 to 1.2 Tref.
     - ``detector`` bench row ``detector_timeout_duty`` (ref_lost stays low with a running reference at 40/60 and 60/40 duty) at every corner
   * - DR-17
     - div_sync stops div_clk during a dropout, so a long-dropout timer on div_clk never fires and the follower's gate is left unrefreshed.
     - medium
     - The loss-of-reference hold and the long-dropout timer of ``pll_ctrl`` run on cnt_clk, which keeps running.
     - ``logic`` bench case ``dropout_50us``
   * - DR-18
     - Two swapped trim bits move the loop gain by under 8 % at the codes the trim picks, so that planted fault escaped.
     - medium
     - The planted model fault is the pump's reference diode drawn with half its units, which doubles the pump current at every code.
     - fault ``pump_reference_mirror`` on the ``model`` bench row ``bandwidth_max``
   * - DR-19
     - Without an alignment run the ten-cycle run starts from whatever error the divider restart leaves, up to one cnt_clk period, and a start near the static error makes a healthy loop fail the sign check.
     - medium
     - The transistor run starts from a vctrl preset that puts the ring 1 % slow, measures its initial error in its own waveform, and is judged by vctrl moving toward its lock voltage. The settling run and the model start from the same preset.
     - ``loop`` bench rows ``loop_transistor_count`` and ``loop_transistor_correction`` at every corner
   * - DR-20
     - The static phase error in lock was 22 ps at fast, 52 ps at tt and 83 ps at slow, most of the lock definition's 100 ps at slow.
     - medium
     - Fixed. Three causes were found in open-loop charge-balance runs: the detector's time-out loaded the buffered reference and not the buffered divider, the pump's switch pairs handed the current over with a gap that vctrl refilled, and the regulator's one-shot put a second gate on the reference pin. The time-out now takes the delayed copies, the pump's switches and their gates were resized for equal hand-over charge, and the one-shot takes the inverted reference. The filter's C1 and C2 were then reduced, because the zero's tail kept the slow corner's lock time over 1500 ns. Static error 10.3 ps at tt, 8.0 ps at slow and 14.4 ps at fast (``signoff sim`` of the loop bench after both changes).
     - ``loop`` bench row ``loop_static_error`` at every corner, at the lock point of N = 32 near V_mid. The ends of the control window are DR-22.
   * - DR-21
     - With the pump off, 106 nA leaked into vctrl at fast process, 85 C and both supplies 5 % low, against 1.6 to 9.4 nA at the sign-off corners. In lock at code 14 that is about 2.2 fC a cycle, or 45 to 63 ps of static phase error, and near V_lo it adds to DR-22. No row judged the leakage.
     - high
     - The leak path is the force source on vc1. Its lv pMOS header and source, about 1.7 mm wide, were left at Vgs = 0 when the force was released. The source's header node is now pulled to vss on release, so the force source is reverse-biased.
     - ``pump`` bench row ``pump_off_leakage`` (off-leakage at most 10 nA at 85 C with both supplies 5 % low, at the process of each corner)
   * - DR-22
     - The static phase error was judged only at the lock point of N = 32, near V_mid. In pulses from the detector, the pump's up current fell toward V_lo while the down current stayed flat (28.9, 37.5 and 42.9 uA up at V_lo, V_mid and V_hi against about 42 uA down, code 18, tt). At V_lo it was 30 to 40 % low at every corner, while the DC match row read under 1.5 %. The spur bench balanced at -66 ps (tt) and -70 ps (fast) at V_lo and at +42 ps (slow) at V_hi. Lock points move across the window with temperature after calibration, and the relock case of DR-6 sits near V_lo.
     - high
     - The dummy node of the current steering drooped during a pulse on one side, because its 1 pF was held by a follower that sinks or sources only 10 uA, and the next hand-over carried the droop into vctrl as a charge that grows with the pulse width. The dummy node now has 10 pF and a follower that tracks vctrl over the whole window at every corner (the pump's block note, section Charge pump), and the pulse decks drive the pump into the loop filter as the loop does. The pulsed mismatch at V_lo fell from 25 to 34 % to under 7 %, but both rows still miss, because the switches' turn-on thresholds follow vctrl (the design log, section Pulsed pump current at the ends of the window). Both rows are on the pending list.
     - ``pump`` bench rows ``pump_pulsed_match`` (pulsed up and down currents within 5 % at V_lo, V_mid and V_hi) and ``pump_static_error`` (static phase error at most 30 ps at each of V_lo, V_mid and V_hi) at every corner. The DC row ``pump_match`` stays.
   * - DR-23
     - The random jitter estimate gave no share by device, so a redesign could not be aimed. Written out device by device (tail-line deck at tt, lock point of N = 32, integrated through the loop by hand), the tail lines' 8.6 ps came 39 % from the cross tail line's diode XMdb and 17 % from the signal line's diode XMda, both 4 x 0.5 um and mirrored 4.4 times into four tails at once. The split pair's source XMps1 gave 8 %, the bias cell 18 % and the V-to-I's reference mirror and fixed share 8 %. The estimate is taken with reg_fast high. With the follower's gate held instead, the tail lines' noise is within 5 % of that, so the figure stands, but the refresh's own sampled noise is not a source of the estimate. N = 24 and 28 reuse the band and lock voltage of N = 32.
     - medium
     - Every ``.noise`` run now takes the locked state (reg_fast low, the follower's gate held through 1e12 H), the refresh's sampled noise on the hold is a source of its own (kT/C and the setpoint's noise folded by the 48 MHz sampling, with the update, pulse and hold measured at each corner), and each N takes its own band, trim and lock voltage from the model's cold start. The model bench prints each group's share and phase noise at 100 kHz and 1 MHz and the five largest devices. The kick method was checked once against a seeded transient of the ring (development run): the transient gives 0.90 of the kick method's variance over ten cycles and 0.71 +- 0.09 over 84. The breakdown led to the low-noise tail lines. The kick run alone still holds the gate on the bypass, for the reason in the design log, section Random jitter in lock.
     - ``model`` bench row ``random_jitter`` with its breakdown at every corner; the transient check as a recorded development run (``benches/dev/kick_check.py``)
   * - DR-24
     - The model agreed with the transistor loop within 18.2 % at the fast corner, against 20 %. The settling run overshot more than the model, and the reason was not known. The model takes the pump current as the charge slope between 0.5 and 1 ns of detector offset, while the DC current is higher (44.7 against 37.5 uA up at tt, 50.3 against 41.3 uA at fast, code 18), so longer or shorter pulses may carry a charge that differs from the circuit's.
     - medium
     - The filter values for the model now include the pump's own capacitance on vctrl and vc1, and the pump's pulsed currents come from decks in which vctrl moves within each pulse as it does in the loop. Cause and figures in the design log, section Model agreement at fast.
     - ``loop`` bench row ``model_agreement`` at every corner
   * - DR-25
     - CI is bound by its total CPU and missed the plan's 45 minutes. A run on a clean clone took 58.5 minutes, with 20,314 CPU s in the benches against 19,200 planned for everything and four retries, and the loop benches, whose rows come last, started 15 minutes in. A second run with the rows reordered to start the loop first took 72 minutes, with every bench about 27 % higher in CPU, and the order was put back. 45 minutes on 8 cores is about 21,600 CPU s for everything, so ordering can't meet it.
     - medium
     - Every simulator run of every bench takes one of the machine's cores from a shared set of lock files before it starts (``benches/pllbench/cores.py``), so the benches that signoff starts side by side never run more simulators than there are cores. The loop bench's runs go first, then the model bench's, then every other run in the order it asked. The pump's hot leakage row runs the pump's DC sweeps alone (bench ``pump_leakage``), and the decks that needed a retry start from mended operating points.
     - The CI run recorded in the design log, section "CI within its budget", with each bench's CPU at each corner before and after, the time each loop run started, and every figure compared.
   * - DR-26
     - The filter on the ring mirror's gate had its bypass timed from enable alone. With a slow 3.3 V ramp while ``bias_en`` is already high, or a core that restarts without ``bias_en`` toggling, the timer is charged and the gate follows ``pg`` only through 1 MOhm and 2 pF (about 2.4 us), so the ring current could still be settling during the band search.
     - medium
     - The timer is also emptied while the core's start-up kick is high, so the bypass closes whenever the core starts. The model bench's start deck reads the ring's reference as well as the pump's, and the bias counts as settled when both are.
     - ``model`` bench start figures (``start.bias_delay_s``) and the cold-lock rows at every corner. The ``powerup`` bench prints the bypass's opening against the kick's end in a 50 µs ramp and after a 100 ns ``bias_en`` pulse, without a row. In the ramp the bypass opens before the core starts, and at slow it stays open after the pulse (bias and regulator note, section Power-up bench).
   * - DR-27
     - The split pair's degeneration, one 4/13 um rppd with a bend, came to about 2.0 kOhm instead of an eighth of the first 13.9 kOhm, because a bend's resistance grows with the strip's width. The tuning fell by about 11 % (the CI run of 520cf6b read 493 against 550 MHz/V at 1.536 GHz and tt) and the drift headroom with it (2.88 % against 5.64 % at tt).
     - medium
     - Eight of the first 0.5/13 um resistor in parallel (``m=8``), 1.73 kOhm.
     - ``ring`` bench rows ``band_overlap`` and ``lock_over_temperature`` at every corner
   * - DR-28
     - The larger input pair puts about 0.59 pF on vctrl. The model now added it to C2, but the loop bench's settling run, which the model is compared with, had no V-to-I on vctrl, and the phase margin fell to 53.1 degrees at fast against the plan's 54.
     - medium
     - The filter's C2 is 1.24 pF, so vctrl carries about the same capacitance as with the first V-to-I. The settling run holds the real V-to-I, with the rail's stand-in load for the ring and dividers alone. The model bench prints the input's capacitance at V_lo and V_hi beside the V_mid value that it adds to C2.
     - ``model`` bench row ``phase_margin`` and ``loop`` bench row ``model_agreement`` at every corner
   * - DR-29
     - The rail now carries about 8.2 mA, while the regulator bench still loaded it with 6.5 mA, so its rail accuracy row judged a load that the PLL no longer draws.
     - medium
     - The regulator bench's stand-in load is 220 Ohm (8.2 mA at 1.8 V). The replica still sets the gate for 6.5 mA, so the rail sits about 33 mV lower at tt, and the design log says so.
     - ``regulator`` bench rows at every corner
   * - DR-30
     - rail_ok compares the rail with a replica of vgate_ref, whose mirrors on vdd33 drop out below about 3.0 V. With vdd33 ramped from 0 over 50 us, rail_ok rises for good with the rail at 0.27 to 0.45 V, and at tt and slow it is high for 1 to 3 us with the rail at 0 V, so the controller can calibrate on a starved rail.
     - high
     - rail_ok compares the rail with a copy of the setpoint current in rppd, at 0.96 to 0.98 of the settled rail, which needs only about 2 V of vdd33. Without that current rail_ok is held low, and it rises only after the rail has stayed above the threshold for about 0.5 µs, so a core that restarts under a held rail has settled first. The loop model ramps vdd33 and takes rail_ok's threshold share and rise delay from the model bench's start run at each corner.
     - ``powerup`` bench rows ``rail_ok_supply_ramp``, ``rail_ok_bias_restart`` and ``rail_ok_reg_restart`` at every corner; ``logic`` bench case ``supply_ramp_200us``
   * - DR-31
     - A recalibration lowers out_en and sets band 16 on the same reference edge, so the last output periods can run in the new band, up to 17 % short.
     - medium
     - The sequencer lowers out_en first and moves band, force and div_sel two reference cycles later, and out_en never rises in the cycle after a code change. The gating bench found that the output gate's flop closes the gate before a same-edge band step reaches clk_int, so the short periods stayed off clk_out in both orders (design log, section "Output gated before a code moves").
     - ``logic`` bench check run after every case; ``gating`` bench row ``output_gate_period`` at every corner, on the extracted ring
   * - DR-32
     - The crossings were last run on the circuits of 3bf9681, before the low-noise change.
     - medium
     - The pump, regulator, ring reach, spur, divider, supply and ring sweep benches were run again at the four crossings on the circuits of 93a08a8. Every row holds there except the pump's two open rows.
     - the crossings page, section "Runs on the circuits of 93a08a8"
   * - DR-33
     - The pump's pulsed mismatch (9.8 % against 5) and static error (61 ps against 30) stay unmet after three attempts within one steering, because the switches' turn-on thresholds follow vctrl in opposite directions.
     - medium
     - A fourth design with saturated cascode steering, and a fifth with transmission gates on both sides, were measured and not taken. The fourth: its hand-over no longer follows vctrl with ideal sources, but with the real sources it lacks headroom at the low supply (at worst 7.5 % and 66.8 ps for its best variant). The design log, section "Fourth pump design: steering that does not follow vctrl", gives its figures.
     - ``pump`` bench rows ``pump_pulsed_match`` and ``pump_static_error``, both on the pending list
   * - DR-34
     - rail_ok's threshold is about 1.716 V at every corner, while the rail settles at 1.757 V at slow with the 8.2 mA load, 2.4 % higher. With about 1 % of estimated mismatch on the threshold, or a heavier ring load, rail_ok may never rise, and the controller then goes on only after its 5.3 µs time-out, which would put cold lock near 14 µs against 12. The rail accuracy row allows the rail down to 1.71 V, under the threshold.
     - high
     - not yet: a threshold budgeted from both sides (the lowest working rail and the 0.95 rows)
     - not yet: a figure of the threshold over the lowest working rail at every corner and a mismatch run on the threshold devices; on the pending list
   * - DR-35
     - rail_ok falls at once and its comparator has no hysteresis, and any fall in lock restarts the whole sequence. No bench with the real ring load watches rail_ok through load steps, band steps or supply ripple.
     - medium
     - not yet: about 1 % of hysteresis
     - not yet: rail_ok held high through the supply bench's ripple run and the gating bench's band step
   * - DR-36
     - rail_ok now comes 0.67 to 1.45 µs after enable, against 0.23 to 0.40 µs before, and the sequencer still waits a further 0.5 µs after it, which the rise delay duplicates.
     - medium
     - The cold lock is recorded at every corner with the new start; the sequencer's wait is kept.
     - ``model`` bench row ``cold_lock`` at every corner
   * - DR-37
     - The datasheet gave rail_ok's threshold as a share of the settled rail only.
     - medium
     - The datasheet gives it in volts and as a share of both the 1.8 V setpoint and the settled rail.
     - a read of the datasheet's Power-up section
   * - DR-38
     - The powerup and gating benches each run over their planned CPU and add about 1,300 to 1,600 CPU s to a CI run.
     - medium
     - not yet: end the gating bench's runs once clk_out has stopped, and the powerup pulse runs earlier
     - the CI time recorded in the README
   * - DR-39
     - ``iref_ok`` is a port of ``pll_bias`` and ``pll_reg`` that the architecture's port list does not name. ``pll_core``'s ports are unchanged.
     - low
     - The port is named in the bias and regulator note's port tables and here.
     - a read of the note's port tables
   * - DR-40
     - The bias and regulator note still said that the model takes rail_ok at 0.9 of the rail.
     - low
     - The line now gives the threshold's margin under the rail at slow instead (DR-34).
     - a read of the note
   * - DR-41
     - The logic bench's gate check flags a code move only within two cycles after out_en falls, so a move while out_en stays high would pass. The present sequencer makes no such move.
     - low
     - not yet: flag any code move while out_en is high
     - not yet: a test on a trace with a band change under a high out_en
