Loop model
==========

``pll_model`` is an event-driven C++17 simulator of the whole PLL around the Verilated
``pll_ctrl``. It integrates the ring's phase from the measured f(band, vctrl), runs the detector,
pump and filter from their block measurements, and clocks the controller on every edge of the
reference and of cnt_clk. Cold start, calibration, relock and the logic bench run in it, at well
under a second of CPU for the whole set. The model's own figures (cold lock, relock, bandwidth
and phase margin) judge the specification's rows, so every one of them is marked as coming from
the model.

You build it with::

    make model

This runs Verilator (version 5) on ``rtl/*.sv`` with ``pll_ctrl`` as the top, compiles the
sources in ``model/`` with ``-O2`` and writes ``build/model/pll_model``. ``make model-test`` builds
and runs the model's tests, and ``make test`` includes them.

Equations
---------

Between two events every input of the analog part is constant: the codes, the pump's up and dn
state, the force level and the supplies. The model solves each block exactly over that interval
and finds the next event from the solution.

Filter
^^^^^^

R1 runs from vctrl to vc1, C1 from vc1 to ground and C2 from vctrl to ground. With a constant
current I into vctrl, the total charge grows linearly and the difference of the two plates relaxes
with the filter's pole:

.. math::

   C_2 v + C_1 v_1 = Q_0 + I t, \qquad
   v - v_1 = d_\infty + (d_0 - d_\infty) e^{-t/\tau}, \qquad
   d_\infty = \frac{I R_1 C_1}{C_1 + C_2}, \qquad
   \tau = \frac{R_1 C_1 C_2}{C_1 + C_2}

so vctrl has the form :math:`v(t) = a + b t + c e^{-t/\tau}`. While force_level is not 00,
vctrl and vc1 are first tied together (their charge is shared) and then relax to the forced level
with the time constant ``force_v.settle_tau_s``.

Pump
^^^^

The current into vctrl is

.. math::

   I = \mathrm{up} \cdot I_\mathrm{up}(\mathrm{trim}, v) - \mathrm{dn} \cdot I_\mathrm{dn}(\mathrm{trim}, v)

with both currents interpolated linearly in code between the measured codes (zero at code 0,
proportional above the highest) and linearly in vctrl between the measured voltages. Below the
lowest measured vctrl the down current falls linearly to zero at 0 V, and above the highest the
up current falls linearly to zero at 1.2 V. These two tapers only keep vctrl inside the supply
after a long pulse and are not measured. With pump_en low, ref_lost high or the bias cell off,
the pump is tri-stated and only ``pump.leakage_a`` flows.

The current is held constant over an interval and taken again at the next event, at the latest
0.2 ns later while a pulse is on. Because cnt_clk gives an event every 1.5 to 3.5 ns anyway, the
current never lags vctrl by more than 0.2 ns.

Ring and dividers
^^^^^^^^^^^^^^^^^

The ring's frequency is the table ``ring.frequency_hz`` of the band in use, interpolated linearly
in vctrl (held at the end values outside the table). The phase in ring cycles is

.. math::

   \phi(t) = \phi_0 + \int_0^t f\bigl(\mathrm{band}, v(s)\bigr)\, ds

The model splits each interval at the one extremum of v(t) and at every crossing of a table
voltage, so f is linear in v on each piece, and integrates each piece in closed form. The phase
is therefore exact, apart from the crossing times, which are solved to about 1 fs. Event times
are found by Newton steps on the same integral.

cnt_clk toggles every 2 ring cycles, and every toggle is an edge for the controller. A divider
edge comes every 4·M ring cycles, M = 6 + div_sel. div_sync holds the divider. When it falls, the
first rising reference edge releases the divider, and its first edge comes 4·M ring cycles later
plus the restart residual ``divider.restart_residual_s``. The residual is a fixed value with a
sign chosen by the run (lagging or leading), never a random draw.

The ring runs only while the rail is at 0.9 of its setpoint or above and the bias cell has
settled. Below that it gives no edges at all.

Detector
^^^^^^^^

A rising reference edge sets up and a divider edge sets dn. When both are set, both stay on for
``detector.reset_overlap_s`` and then clear, so the pump carries both currents for that time at
every comparison. While both are on, the pump carries a net current that puts the zero of
charge a cycle at ``pump.balance_s``, the phase error at which the pulsed pump balances in the
model bench's pulse run. Inside the pump table, for a balance b at the present vctrl (linear
between the pump levels), the net current is -b times the up current over the overlap when b is
positive and -b times the down current when it is negative. The loop therefore settles with
that phase error, and the lock window flags see the true edges. Beyond the table the switching
share of that current is held at its value at the nearest level, and the up and down currents
fall toward the rails as they do alone, so a loop pinned at a rail still gets the down (or up)
charge of every overlap.

The first model took one balance at V_mid and moved the detector's view of the later input by it.
Near V_lo at code 31 at slow, where the pulsed up current is 0.6 of the down current, that view
was about 0.56 ns late, the detector's flags read it as an error beyond the lock window, the lock
flag fell, and the DR-6 case recalibrated instead of relocking.

early samples (up and not dn) ``detector.window_s`` after the reference edge, and late samples
(dn and not up) the same time after the divider edge, so a flag is raised exactly when the error
exceeds the window. The flags hold until their next sample, and rst clears them.

Both edges of the reference retrigger the time-out. ref_lost rises ``detector.timeout_s`` after
the last edge, clears up and dn and tri-states the pump. The first returning edge clears ref_lost
and is itself lost to the detector, as in the circuit. rst holds the detector cleared.

Bias and rail
^^^^^^^^^^^^^

vdd33 is piecewise linear in time and can be absent for a while, which is a step to 0 V and back.
It is 3.3 V unless a run shapes it. The bias cell runs while vdd33 is at 2 V or above, and its
currents settle ``start.bias_delay_s`` after both that and bias_en hold. While reg_en is high and
the bias cell runs, the rail follows

.. math::

   v_\mathrm{target}(t) = \min\bigl(V_\mathrm{set},\; v_{dd33}(t) - V_\mathrm{head}\bigr)

through the time constant ``start.rail_tau_s``, and otherwise it relaxes to zero with the same
time constant. The headroom V_head (1.2 V) is the follower's gate headroom together with the
saturation of the setpoint's mirrors. Between two breaks of vdd33 (a corner of its shape, a step,
or a crossing of 2 V, of V_head or of V_set + V_head) the target is linear in time, so the rail has
the form a + b t + c exp(-t/τ), and its crossings are found as those of vctrl are.

rail_ok is high only while reg_en is high, the bias cell runs (it biases the comparator) and the
rail is above ``rail_ok_share`` of the setpoint. It falls at once when one of these ends, and rises
``rail_ok_rise_s`` after all three hold. The rail starts after a turn-on delay chosen so that
rail_ok rises ``start.rail_ok_delay_s`` after reg_en when the bias has already settled. The delay
is zero when the rail's charge to the threshold and the rise delay take longer than that, as they
do with the defaults.

These supply figures are named parameters of the ``supply`` section (see Parameters). The model bench writes two of them from its start run at each corner, so that the model's rail_ok is the circuit's: ``rail_ok_share`` is the comparator's threshold (the voltage of ``iref_ok`` on its resistor in ``pll_reg``) over the settled rail, and ``rail_ok_rise_s`` is the time from the rail's crossing of that share to the rise of rail_ok. In development runs of that start deck on the circuits of 02d07fc they were 0.9668 and 0.488 µs at tt, 0.9759 and 0.741 µs at slow and 0.9599 and 0.304 µs at fast, with rail_ok 1.004, 1.449 and 0.675 µs after the enables. The defaults below serve the project's tt file, which has no such section. With the
defaults and the project's tt file, rail_ok rises 0.619 µs after reg_en: the bias cell's 0.05 µs,
0.335 µs for the rail to reach 0.965 of 1.8 V, and the rise delay of 0.234 µs. With
``rail_ok_share`` at 0.9 and no rise delay, a vdd33 step gives exactly the figures of the model
before the supply ramp, where rail_ok rose at 0.9 of the setpoint (0.280 µs after reg_en on the
same file).

Controller
^^^^^^^^^^

The Verilated ``pll_ctrl`` is evaluated after every change of its inputs: both edges of ref_clk
and cnt_clk, early, late, ref_lost, rail_ok and the register bus. Its outputs act at once, after
the analog part has taken the edge that caused them. A controller output that changes on a
reference edge therefore acts from the next edge, like a flop's output. The register bus is
driven from one falling reference edge to the next.

Verilator resets a flop only on an edge of its reset. The model therefore clocks both domains
once with por_n low before it starts, as the level-sensitive reset of the cells would act.

Parameters
----------

The parameter file is JSON in SI units. The model bench writes one for each corner from block
simulations at that corner. Each field must be present and sane, or the model stops with a
message and a non-zero exit code.

.. list-table::
   :header-rows: 1
   :widths: 30 42 28

   * - Field
     - Meaning
     - Measured on
   * - ``source``, ``corner``
     - the view (schematic or extracted) and the corner, printed with the results
     -
   * - ``reference_hz``
     - reference frequency
     -
   * - ``ring.bands``, ``ring.vctrl_v``, ``ring.frequency_hz``
     - ring frequency (not divided) of all 32 bands at each vctrl, rising with vctrl
     - ``pll_ring`` with its bias cell, regulator and V-to-I converter
   * - ``pump.vctrl_v``, ``pump.codes``, ``pump.up_a``, ``pump.down_a``
     - up and down current magnitudes at each measured code and vctrl, the DC currents scaled at each level to the pulsed currents at code 18
     - ``pll_pump`` with ``pll_bias``, and ``pll_pfd`` driving it into ``pll_filter``
   * - ``pump.leakage_a``
     - net current into vctrl with the pump off, positive raising vctrl
     - ``pll_pump`` with ``pll_bias``
   * - ``pump.balance_s``
     - phase error (divider late positive) of zero charge a cycle at each pump level
     - ``pll_pfd`` driving ``pll_pump`` at code 18
   * - ``detector.reset_overlap_s``
     - time up and dn are both on in lock
     - ``pll_pfd``
   * - ``detector.window_s``
     - lock window, the delay at which early and late are sampled
     - ``pll_pfd``
   * - ``detector.timeout_s``
     - last reference edge to ref_lost
     - ``pll_pfd``
   * - ``filter.r1_ohm``, ``filter.c1_f``, ``filter.c2_f``
     - loop filter with the pump's own capacitance on vctrl and vc1
     - ``pll_filter`` with ``pll_pump`` tri-stated
   * - ``force_v.lo``, ``force_v.mid``, ``force_v.hi``
     - forced levels V_lo, V_mid and V_hi
     - ``pll_pump`` with the filter
   * - ``force_v.settle_tau_s`` (optional, 20 ns if left out)
     - time constant of a forced step
     - ``pll_pump`` with the filter
   * - ``divider.restart_residual_s``
     - largest error of the first divider edge after a restart
     - ``pll_divm``
   * - ``start.bias_delay_s``
     - bias_en to settled currents
     - ``pll_bias``
   * - ``start.rail_tau_s``, ``start.rail_ok_delay_s``
     - rail time constant with the refresh switch closed, and reg_en to rail_ok
     - ``pll_reg`` with ``pll_bias``
   * - ``supply`` (optional, each field with a default)
     - the supply and rail_ok, in the table below
     - not yet, the defaults are the design's targets
   * - ``noise`` (optional, only the noise command needs it)
     - one table for each N (``"24"``, ``"28"``, ``"32"``) with ``frequency_hz``, ``ring_hz``,
       ``pump_code``, ``pump_share``, ``band``, ``vctrl_v``, one density a frequency for each
       source under ``ring`` (Hz²/Hz), ``pump`` (A²/Hz while the pump conducts) and ``vctrl``
       (A²/Hz), and ``groups`` with the group of every source
     - the model bench's noise runs (see Random jitter estimate)

.. list-table:: Fields of ``supply``
   :header-rows: 1
   :widths: 24 26 50

   * - Field
     - Default
     - Meaning
   * - ``vdd33_v``
     - 3.3
     - vdd33 while present (V)
   * - ``setpoint_v``
     - 1.8
     - rail setpoint V_set (V)
   * - ``headroom_v``
     - 1.2
     - V_head, vdd33 less the highest rail it can carry (V)
   * - ``bias_vdd33_v``
     - 2.0
     - lowest vdd33 at which the bias cell runs (V)
   * - ``ring_share``
     - 0.9
     - share of V_set from which the ring runs
   * - ``rail_ok_share``
     - 0.965
     - share of V_set above which rail_ok's comparator reads high
   * - ``rail_ok_rise_s``
     - ``start.rail_ok_delay_s``
     - rise delay of rail_ok (s)

The shares must lie below 1, and vdd33_v must reach V_set + V_head. Any other field, such as a note,
is ignored. ``tests/cases/params_tt.json`` is the project's own
estimate at tt for the logic bench and the tests. Its ring table follows the ring bench's figures
at tt, its pump, detector and start-up figures follow the pump, detector and regulator benches,
and its source is ``estimate``. It is not a characterisation.

Command line
------------

Every command reads the parameter file first and prints its figures as ``name = value`` lines,
with progress lines that start with ``model:``. A missing or garbled file, a wrong argument or a
failed run exits non-zero with a message on standard error.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Figures
   * - ``pll_model PARAMS cold N``
     - cold_lock_us, band, trim, cal_fail, locked, vlock_v, static_error_ps
   * - ``pll_model PARAMS dropout N``
     - relock_lagging_us, relock_leading_us, relock_us (the worse), relock_code_changes, locked
   * - ``pll_model PARAMS dropout_low N``
     - band, trim, vlock_v, relock_us, relock_code_changes, vctrl_min_v, ring_min_mhz, locked
   * - ``pll_model PARAMS trace N OUT.csv``
     - rows, regulator_start_us, cold_lock_us, cold_lock_at_us, dropout_start_us, reference_return_us,
       relock_us, relock_at_us, locked, and the file OUT.csv
   * - ``pll_model PARAMS loopgain N BAND TRIM VLOCK``
     - bandwidth_mhz, phase_margin_deg, crossover_mhz, kv_mhz_per_v, icp_ua
   * - ``pll_model PARAMS step N BAND TRIM VCTRL0 ERROR0_S STOP_S OUT.csv``
     - rows, first_error_ps, final_error_ps, final_vctrl_v, and the file OUT.csv
   * - ``pll_model PARAMS noise N BAND TRIM VLOCK [OUT.csv]``
     - random_jitter_ps, share_GROUP_pct, dbc_100khz_GROUP and dbc_1mhz_GROUP for each group,
       device_1 to device_5 with their device_K_pct, and with OUT.csv the phase noise of each group
       and the total (rows)
   * - ``pll_model PARAMS logic``
     - failures, cases

N is 24, 28 or 32. A run that does not lock prints ``locked = 0`` and leaves out the time it could
not measure.

cold
   por_n is low for 0.1 µs and the ratio is written to the RATIO register three cycles after it
   rises. cold_lock_us runs from the rise of reg_en to lock.

dropout
   After the cold start the reference stops low for 2 µs and comes back on its own grid. The run
   is made twice, with the restart residual lagging and leading, and relock_us is the worse.
   It runs from the first returning reference edge to lock. relock_code_changes counts the codes
   (band and trim, so at most 2) that the controller drives at any time from the dropout to the
   end of the run with a value other than the one before the dropout.

dropout_low
   This is the case of design review DR-6. After the cold start the model overrides the band with
   the one whose lock point lies lowest in the control window (near V_lo) and the pump code with
   31. Once the loop has locked there, the reference stops for 2 µs. vctrl_min_v and ring_min_mhz
   are the lowest control voltage and ring frequency from the dropout to the end of the run.

trace
   The same two runs as dropout, written to OUT.csv with one row a reference edge (run, time_s,
   vctrl_v, ring_hz, error_s, band, trim, pump_en, locked, ref_lost) and a row every 20 ns while
   ref_lost is high. The cold rows come from the lagging run up to its dropout, and the relock rows from
   1 µs before the dropout of the run whose relock is worse. error_s is left empty while the pump
   is off or no divider edge lies within half a period. The figures are those of cold and dropout,
   and the times ending in _at_us and _start_us are taken from the start of the run.
   ``scripts/plots.py`` draws ``doc/plots/model_lock.png`` from it.

loopgain
   The loop is linearised at VLOCK with the local slope of f(band, vctrl), never the chord. At a
   table voltage the slope is the mean of the two sides. Icp is the mean of the up and down
   currents at TRIM and VLOCK. The open-loop gain is

   .. math::

      L(s) = \frac{I_{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_v}{s}\, \frac{1}{N}\, e^{-s T_\mathrm{ref}/2},
      \qquad Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2)(1 + s \tau)}

   crossover_mhz is where :math:`|L|` is 1, phase_margin_deg is 180° plus the phase of L there, and
   bandwidth_mhz is the highest frequency at which the output phase response :math:`|L / (1 + L)|` is
   still at -3 dB.

step
   The codes are fixed and the controller is left out. The pump is on from t = 0 with vctrl and
   vc1 at VCTRL0. The first reference edge is at half a reference period, and the first divider
   edge ERROR0_S after it (positive when the divider lags, within half a period). The ring phase
   that places that edge is found by a few short runs, because a lagging edge lets the pump move
   the ring before it comes. OUT.csv has one row per reference edge (time_s, error_s, vctrl_v),
   with the error taken to the nearest divider edge, up to half a period before STOP_S.

noise
   The random jitter estimate from 10 kHz to 20 MHz through the loop linearised as for loopgain.
   It needs the parameter file's noise table for N, taken in BAND (see Random jitter estimate).
   OUT.csv has one row every twentieth of a decade with the phase noise L(f) = S(f)/2 of each
   group and of the total in dBc/Hz.

Lock
^^^^

A run is locked from the first reference edge after which every reference edge has exactly one
divider edge in its own window (between the midpoints to its neighbours), every error is within
25 ps of the mean of the last 20 errors, that mean is within 100 ps, and at least 20 reference
cycles follow. The controller's lock flag must also be set at the end of the run. The lock
instant is the later of that edge and the last rise of the flag. The model runs on for at least
2 µs after the lock instant, longer while the phase still settles, and gives up after 40 µs.

Logic bench
-----------

``pll_model PARAMS logic`` closes the controller's loops around the model and checks its
sequences. ``benches/logic.py`` builds the model if needed, runs the bench on
``tests/cases/params_tt.json``, runs the Icarus reset test ``benches/logic/reset.py``, and prints
the figures failures, cases, reset_unknown_outputs and cpu_s. You can run it with::

    make logic

Each case prints one progress line, and each failed check a line of its own. A case that fails
stays in the bench and counts its failed checks in failures.

After its own checks, every case checks the output gating on the traces of each loop it ran. No
change of band, force_level or div_sel may come within 2 reference cycles after a fall of out_en,
and out_en may not rise within a reference cycle after such a change. Cycles are counted as rising
reference edges, so the rule also holds across a dropout. These are two more checks in every case.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Checks
   * - cold_24, cold_28, cold_32
     - lock within 12 µs, nearest band, code within one of the one expected from the table, no
       failure flag, div_sync high from reset and low once the regulator starts, band search
       0.5 µs after rail_ok, pump never on while forced, out_en only after the lock flag, detector
       released on a reference edge
   * - supply_late
     - 3.3 V at 3 µs: the sequencer waits for rail_ok, no time-out, then a normal calibration and
       lock (DR-3)
   * - supply_timeout
     - 3.3 V at 8 µs: the rail time-out is flagged and the output stays off, then a full start once
       the rail comes, lock with the right codes and the flag cleared (DR-3)
   * - supply_dip
     - 3.3 V away for 1 µs after lock: out_en falls within 4 cycles of rail_ok, then a new
       calibration and lock
   * - supply_ramp_200us
     - vdd33 ramped from 0 to 3.3 V over 200 µs with the controller out of reset: rail_ok rises
       once, with vdd33 at or above the level that puts the rail at its threshold, the rail
       time-out flagged until then and cleared by the new start, the last calibration 0.5 µs after
       rail_ok, lock within 12 µs of rail_ok, and the band and code of a step start at N = 32 (DR-30)
   * - zero_count
     - the ring gives no edges over the first count: the count is retried, not taken, and the
       calibration ends with the right codes
   * - target_above_bands, target_below_bands
     - the ring at half or twice its table frequency: failure flagged with its cause, band 0 or 31,
       a legal code, the loop released and vctrl driven towards the target, out_en low
   * - ratio_write, recalibrate_bit
     - a write to RATIO (N 32 to 24) or to the recalibrate bit: out_en falls on the next cycle,
       the calibration starts 2 cycles later (DR-31), lock with the codes of the new ratio
   * - drift_out_of_lock
     - the ring slows by 10 % after lock: the flag falls, a new calibration starts between 1022
       and 1032 cycles later and locks in a faster band (DR-4)
   * - dropout_2us
     - ref_lost within 1.2 reference periods, rst and div_sync held, vctrl moves under 15 mV,
       codes held, no calibration, reg_fast low, rst released after the divider restarts and on a
       reference edge (R2-3), relock within 2 µs
   * - dropout_in_gain_count
     - a 2 µs dropout inside the count at V_hi: the calibration starts again from the band search
       and ends with the right codes (R2-1)
   * - dropout_50us
     - reg_fast rises between 2 µs and 3840 cnt_clk periods after ref_lost and falls once the
       reference is back, codes held, relock (R2-4, DR-17)
   * - registers
     - every readable register against the controller's outputs, GAIN written and read back
       without a calibration, the dropout record set and cleared, RATIO code 3 read back as 2,
       and the next code computed with the written K
   * - reset_values
     - three runs whose logic starts from zeros, ones and seeded random values agree on every
       output from one cycle after reset and on every register

The planted fault ``tests/faults/logic_dropout_latch.patch`` (the latch of ref_lost during a
calibration left out) must be caught. You check it on a copy::

    cp -r . /tmp/pll_fault && cd /tmp/pll_fault && rm -rf build
    patch -p1 < tests/faults/logic_dropout_latch.patch
    make model && build/model/pll_model tests/cases/params_tt.json logic

With the patch, dropout_in_gain_count fails two checks: the calibration does not start again, and
the pump code drops from 18 to 2.

Results
-------

Figures from the model on ``tests/cases/params_tt.json`` (the project's estimate at tt, not a
characterisation). The loop gain is taken at the band, code and vlock_v of the cold start.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - N = 24
     - N = 28
     - N = 32
   * - cold_lock_us
     - 8.750
     - 9.542
     - 8.812
   * - band, trim
     - 22, 18
     - 15, 18
     - 11, 18
   * - vlock_v
     - 0.5984
     - 0.5442
     - 0.6054
   * - bandwidth_mhz
     - 2.266
     - 2.318
     - 2.260
   * - phase_margin_deg
     - 57.70
     - 57.61
     - 57.71
   * - crossover_mhz
     - 1.342
     - 1.367
     - 1.339
   * - relock_us (lagging, leading)
     - 1.750 (1.500, 1.750)
     - 1.750 (1.479, 1.750)
     - 1.750 (1.500, 1.750)
   * - relock_code_changes
     - 0
     - 0
     - 0
   * - dropout_low: band, vlock_v
     - 19, 0.404
     - 13, 0.398
     - 8, 0.358
   * - dropout_low: relock_us, vctrl_min_v, ring_min_mhz
     - 0.979, 0.202, 1099
     - 0.979, 0.198, 1285
     - 0.979, 0.177, 1487

The figures come from ``pll_model tests/cases/params_tt.json cold N``, ``dropout N``,
``dropout_low N`` and ``loopgain N BAND TRIM VLOCK``, with the defaults of the supply section. The
later rail_ok of those defaults shifts the reference's phase at the release, which moves the lock
times by up to half a microsecond either way. At N = 24 it also tips the band search from band 21 to
band 22. Against a target of 96, band 21 counts 97 or 98 and band 22 counts 95 or 96, so the pick
depends on where the count windows fall, and both are nearest bands within the count's resolution. With ``rail_ok_share`` 0.9 and ``rail_ok_rise_s`` 0, every figure of the
table is that of the model before the supply ramp (N = 24: 9.271 µs, band 21, 0.5326 V, 2.327 MHz,
57.59°, 1.372 MHz, relock 1.479 µs lagging; N = 28: 9.208 µs; N = 32: 8.479 µs).

``python3 benches/logic.py`` passes all 18 cases (failures 0), and the Icarus reset test finds no
unknown output or register bit. The two together take 0.72 CPU seconds. In supply_ramp_200us,
rail_ok rises at 178.334 µs with vdd33 at 2.943 V, after 7 calibrations that the rail time-out
started on a ring without a rail. The loop then locks 8.213 µs after rail_ok in band 11 with code
18, as after a step.

Relock times are whole reference periods because each ends on a reference edge. In the leading
case the first divider edge comes 2.8 ns early, its dn pulse drops vctrl by about 50 mV on C2,
and the lock flag waits until the error is back inside the 0.5 ns window.

Random jitter estimate
----------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random
jitter is an estimate. It is built from simulated sensitivities and from ``.noise`` runs of the
devices, and the model bench prints it as ``model.random_jitter_ps``, the worst over N, with the
N that set it, each group's share and the five largest devices. The model bench runs the noise
decks at every corner and for every N, in the band and at the lock voltage that the ring table
gives for that N. The model checks that this band is the one its cold start picks, and fails the
estimate if not. Only the model bench runs the noise decks, so the loop bench's CPU does not grow.

Every noise run takes the loop as it is in lock: reg_fast low and the follower's gate held between
refreshes. In the operating point and in ``.noise`` the gate is tied to ``vgate_ref`` through
1e12 H, a short at DC and open at every noise frequency. The refresh's own noise on the hold is a
source of its own (below).

Sources
^^^^^^^

Every device is a source of its own, held either as a frequency noise of the free-running ring,
S_f in Hz²/Hz, or as a current noise into vctrl, S_i in A²/Hz, on the frequencies of one
``.noise`` sweep (five points a decade from 10 kHz to 16 MHz, held flat to 20 MHz). ngspice gives
each device's contribution with the points-per-summary field of the noise command, and the bench
checks that the devices add up to the total within 0.1 %. A device that stays below 10⁻⁴ of the
total at every frequency is summed into one source for its group, named ``GROUP.rest``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Group
     - Held as
     - Devices and run
   * - ring_stages
     - S_f, white
     - The pairs, loads and band parts of a ring stage through the ring's impulse sensitivity
       (below): S_f = 8 f0² Γ² S_n, with Γ the rms timing sensitivity of an output node in s/C,
       S_n the device's noise current into that node averaged over the cycle, and 8 single-ended
       outputs.
   * - ring_tails
     - S_f
     - The ring's eight tail devices. Their gate-referred noise comes from the stage deck, and each
       moves the frequency by a quarter of the ring's gain on its tail line.
   * - tail_diodes
     - S_f
     - The V-to-I converter's two tail-line diodes (``XMda``, ``XMdb``), from the locked deck: the
       bias cell, regulator, V-to-I converter and ring at their operating point with the output
       K_a v(tail_a) + K_b v(tail_b) + K_r v(vrail).
   * - split_pair
     - S_f
     - The split pair's sources, input devices and degeneration, and the V_mid tap, from the
       locked deck.
   * - reference_mirror
     - S_f
     - The rest of the V-to-I converter: its reference mirror and the fixed share.
   * - bias_cell
     - S_f or S_i
     - The bias cell, through the ring's reference in the locked deck and through the pump's
       reference in the pump deck.
   * - rail
     - S_f
     - The regulator's devices, from the locked deck. The rail reaches the ring directly and
       through the tail lines.
   * - sampled_gate
     - S_f
     - The refresh's sampled noise on the follower's gate (below).
   * - pump
     - S_i
     - ``.noise`` of the pump at code 18 with up and dn both on and vctrl held at the lock voltage.
       In lock both switches conduct only for the detector's reset overlap, so the model scales
       every device of this run by that share of the reference period and by trim/18.
   * - r1
     - S_i
     - ``.noise`` of the loop filter alone into vctrl held at the lock voltage.
   * - other
     - S_f
     - Everything else in the locked deck: the dividers, the converters and the bench's loads.

The ring's gains K_a, K_b and K_r (Hz/V) come from the kick run. After the kicks it steps a small
current into tail_a, tail_b and the rail in turn, reads the period and the three node voltages in
each window, and solves the three steps for the three gains.

Sampled gate noise
^^^^^^^^^^^^^^^^^^

Each falling reference edge closes the refresh switch for a pulse of length T, and the hold moves
by a share a of the gap between it and the setpoint averaged over the pulse. The sequence on the
hold is h[n] = (1 - a) h[n - 1] + a u[n], held between refreshes. The average over the pulse is a
window of T, sampled at f_s = 48 MHz, so every alias of the setpoint's noise S_g folds in with the
window's sinc², and the switch path's white noise 4kTR folds to 4kTR / (f_s T). The one-sided
density on the hold is then

.. math::

   S_h(f) = \left| \frac{a}{1 - (1 - a) e^{-j 2 \pi f / f_s}} \right|^2
            \operatorname{sinc}^2\!\left(\frac{f}{f_s}\right)
            \left[ \sum_k S_g(|f - k f_s|) \operatorname{sinc}^2\big((f - k f_s) T\big)
            + \frac{4 k T_K R}{f_s T} \right]

with R = -T / (C_h ln(1 - a)), and it integrates to kT/C_h for the switch path alone. A short
transient of the bias cell and regulator, with the reference running and a 40 fC step put on the
hold between two refreshes, gives a from the hold's decay over the next 24 refreshes, T from the
switch's gate and C_h from the step. At tt the refresh takes 2.46 % of the gap a cycle with a
2.97 ns pulse and a 4.35 pF hold. S_g is the noise of ``vgate_ref`` from a second ``.noise`` run of
the locked deck up to 5 GHz, and an AC run of the same deck with a current into the hold gives the
hold's gain to the ring's frequency.

Impulse sensitivity
^^^^^^^^^^^^^^^^^^^

The kick run holds the bias cell, regulator, V-to-I converter and the extracted ring with its
dividers and converters as loads, as the ring bench does, with vctrl at the lock voltage. Twenty
triangular charge pulses of 16 ps base go into o1p, one every 3 1/16 cycles, so that sixteen of
them walk through the cycle. Two more repeat the first two phases with the opposite sign, and two
blank slots carry pulses of zero charge with the same breakpoints. Each kick's time step is read
from the zero crossings of o1p - o1n: one line with an offset for the falling crossings and a step
at the kick is fitted to the crossings between the kick and its neighbours, leaving out the cycle
after each kick, while the amplitude recovers. Half periods are counted from the first crossing of
each fit, not from the kick, because a kick midway between two crossings would leave every count
a rounding away from the next. A fit of one trend through all kicks does not serve, because the
ring's frequency still drifts by a few parts in 10⁴ over the run and the staircase of steps
absorbs that drift.

The kick run is the one noise run that holds the follower's gate on the regulator's bypass
(reg_fast high). With the gate on the hold alone, the rail kept settling through the whole run
after the ring started, and the blank slots read 140 to 540 fs against 39 fs on the bypass (N = 24
at tt). The gate's state changes the rail's source impedance at low frequency, not the ring's
sensitivities that this run measures.

The kick is 2 fC, about 3 % of the charge swing of an output node. The bench prints three checks
for every N:

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - kick_sensitivity_nN_ps_per_fc
     - Γ, the rms over the cycle of the time step per charge
   * - kick_floor_nN_fs
     - rms step of the blank slots, the numerical floor of the phase read
   * - kick_sign_mismatch_nN_pct
     - the negative kicks against the positive kick nearest in phase, as a share of the largest
       sensitivity, the check that the kick is small enough to be linear

The node's noise S_n comes from the stage deck. It takes stage 1 and the band parts on its outputs
from the ring's schematic (extraction adds only wiring capacitance, which holds no noise), holds
the inputs, tails and rail at the levels of the kick run, and runs ``.noise`` at the ring's
frequency with a current probe on o1p at five input differences (-A, -A/2, 0, A/2, A of the
stage's differential amplitude). Each device's S_n is its mean over these points weighted by the
time that the ring's stage 3 difference spends nearest each point. The same deck gives the tail
devices' gate-referred noise over the sweep at the balanced point.

The band switches are fully on nMOS in the noise path. Every density must be finite and
positive at every frequency, or the run fails, so a model that gives a switch negative thermal
noise can't pass unseen.

Closed loop
^^^^^^^^^^^

The model linearises the loop as for loopgain at the band, trim and lock voltage of each N's cold
start. A ring source reaches the output phase as S_f / f² times |1 / (1 + L)|². A vctrl source
reaches it as S_i |Z|² Kv² / f² times |1 / (1 + L)|². The output phase density is integrated from
10 kHz to 20 MHz, and the jitter is its square root over 2π N · 48 MHz. The model adds the
devices' variances into their groups, and ranks the devices by variance with a device that feeds
both the ring and vctrl counted once. The reference, the detector and the dividers add no noise in
this estimate.

Results
^^^^^^^

Each figure below comes from the model bench of the CI run of b542f71 on a clean clone, with the
extracted ring and the other blocks as schematics with estimated wires. Every jitter figure is an
estimate from the loop model.

.. list-table:: Random jitter estimate, 10 kHz to 20 MHz
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - random_jitter_ps (worst N, 24 at every corner)
     - 6.08
     - 5.85
     - 6.16
   * - N = 28, N = 32 (ps)
     - 5.69, 5.87
     - 5.61, 5.75
     - 6.08, 5.81
   * - share ring_stages, tail_diodes, ring_tails (%)
     - 46.6, 17.0, 8.2
     - 46.2, 16.5, 8.1
     - 46.7, 17.7, 8.4
   * - share split_pair, reference_mirror, pump (%)
     - 6.8, 6.3, 5.5
     - 6.6, 6.6, 7.4
     - 7.9, 4.5, 4.4
   * - share sampled_gate, bias_cell, r1, rail and other (%)
     - 3.9, 3.4, 2.3, 0.0
     - 3.0, 3.4, 2.2, 0.0
     - 5.5, 2.4, 2.6, 0.0
   * - refresh: update a cycle, pulse, hold
     - 2.46 %, 2.97 ns, 4.34 pF
     - 2.26 %, 3.50 ns, 4.78 pF
     - 2.63 %, 2.48 ns, 3.91 pF
   * - kick_sensitivity_n24_ps_per_fc
     - 0.597
     - 0.563
     - 0.633
   * - kick_floor_n24_fs, kick_sign_mismatch_n24_pct
     - 187, 10.0
     - 112, 5.2
     - 169, 13.9

The five largest devices at tt are the stage's load resistor Rl1p (13.7 %), the V-to-I's cross
tail-line diode XMdb (12.2 %), the signal tail XMs1 through the stage (8.9 %) and the signal
pair Qs1n and Qs1p (8.3 and 8.2 %). The ring's stage devices stand for their copies in all four
stages and on both sides. ``doc/plots/phase_noise.png`` shows each group's phase noise at N = 24
and tt, and ``doc/plots/phase_noise_shares.csv`` gives each group's share, its phase noise at
100 kHz and 1 MHz, and the five largest devices, as ``scripts/plots.py`` writes them from the
run's model log.

The kick floor reads 110 to 270 fs at the model bench's step, against the 1.1 to 1.3 ps rms that a
kick moves the crossings, and the sign mismatch 5 to 28 %. The development run with ``benches/dev/kick_check.py`` found that a
step of a quarter of the bench's lowers the floor to 9 fs and the sensitivity by 6 % in variance,
and that a seeded transient of the ring gives 0.71 to 0.90 of the kick method's variance for the
same sources. The ring's share may therefore be overstated by up to about a quarter.

What the model leaves out
-------------------------

* Noise in the time-domain runs. Random jitter is the estimate above, and spurs come from
  other runs.
* The rail's ripple and droop. Above 0.9 of its setpoint the rail does not change the ring's
  frequency, and with reg_fast high or low it holds the same value.
* The V-to-I converter's settling. The ring follows vctrl at once.
* The pump's switching charge and the charge sharing of its dummy node, except through
  ``pump.balance_s``, and the pump current's change with vctrl inside 0.2 ns.
* Clock-to-output delays of the detector, the dividers and the controller, and metastability.
  The divider latency is common to every divider edge and drops out of the phase error.
* Temperature changes within a run, and any effect of vdd33 beyond the bias cell and the rail's
  target. The logic bench imitates a drift by scaling the ring's frequency.
* The restart residual as a spread. The model takes its worst value, once lagging and once
  leading.
