Crossings of the corners
========================

The sign-off corners pair each process with the temperature and supplies that push it the same way: slow transistors with wcs passives at 85 °C and both supplies 5 % low, fast transistors with bcs passives at -40 °C and both supplies 5 % high. The specification's ranges also allow the crossings of these, which no CI run covers. ``make crossings`` runs each block's shortest bench once at four of them, one bench at a time, and this page holds the results of its last run, failures included.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Transistors (MOS, HBT)
     - Resistors, capacitors
     - Temperature
     - vdd, vdd33
     - Set by
   * - slow_cold
     - ss, wcs
     - wcs
     - -40 °C
     - 1.14 V, 3.135 V
     - ``--corner slow --at temp=-40``
   * - fast_hot_low
     - ff, bcs
     - bcs
     - 85 °C
     - 1.14 V, 3.135 V
     - ``--corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - ff, bcs
     - wcs
     - -40 °C
     - 1.26 V, 3.465 V
     - ``--corner fast_wcs_passives`` of ``tests/cases/crossings.toml``
   * - slow_bcs_passives
     - ss, wcs
     - bcs
     - 85 °C
     - 1.14 V, 3.135 V
     - ``--corner slow_bcs_passives`` of ``tests/cases/crossings.toml``

The kit's junction diode models follow the process at every crossing. The two passives crossings keep the supplies and temperature of the corner whose transistors they take, so each differs from a sign-off corner in its resistors and capacitors alone.

Configurations of the passives crossings
----------------------------------------

The ``--at`` option of ``signoff sim`` sets the temperature, vdd and any parameter such as vdd33, but it can't set the model sections of the resistors, capacitors and HBT, which only a corner carries. The passives crossings therefore need corners of their own. ``tests/cases/crossings.toml`` includes ``signoff/pll.toml`` unchanged and adds the corners ``fast_wcs_passives`` and ``slow_bcs_passives``, and ``tests/cases/crossings_ring.toml`` does the same for ``signoff/ring.toml``. Both files are kept out of ``signoff/`` because CI runs every configuration there. The locked limits reach them through the included configurations, so every row is judged against the specification's own limit.

Running the crossings
---------------------

Build the drawn ring first, since the ring, divider and supply benches simulate its extraction, then run the target::

    make layout
    make crossings

To run a part, pass the script's options, for example::

    make crossings CROSSING_ARGS="--bench pump,regulator --crossing slow_cold"

``scripts/crossings.py`` runs every bench at every crossing with ``signoff sim``, shortest bench first and one bench at a time, so a bench that runs two or three decks side by side has the two cores to itself. It prints each bench's printout as the bench ends, then the bench's verdict. After every run it writes ``build/crossings/results.json`` with the command, the exit code, the CPU and wall seconds, every figure that the bench printed and every row with its limit, view and signoff's verdict, and it keeps the run folder and printout under ``build/crossings/CROSSING/``. A row passes where signoff prints it as met and misses otherwise. A run that prints no row or no figure, or exits non-zero without a missed row, is entered as failed, never skipped. A later run of the same bench at the same crossing replaces its entry. The tables below come from ``python3 scripts/crossings.py --table rows`` and ``--table runs``.

The make target is not part of CI. On two cores of a quiet machine a crossing takes about 25 minutes and the whole target about 100, most of it in the divider (about 5 minutes a crossing), the supply bench and the ring sweep (about 7 and 9 minutes, from their CPU seconds in CI).

Benches
-------

.. list-table:: Benches run at each crossing
   :header-rows: 1

   * - Run
     - Bench
     - Blocks
     - View
   * - pump
     - pump of ``signoff/pll.toml``
     - bias cell, pump, filter
     - schematic
   * - regulator
     - regulator of ``signoff/pll.toml``
     - bias cell, regulator
     - schematic
   * - ring_reach
     - ring of ``signoff/ring.toml`` (``benches/ring_reach.sp``)
     - bias cell, regulator, V-to-I, ring in its fastest band, divider input and converters
     - extracted ring, other blocks schematic
   * - spur
     - spur of ``signoff/pll.toml``
     - detector, pump, filter and regulator in lock
     - not built yet
   * - detector
     - detector of ``signoff/pll.toml``
     - detector
     - schematic
   * - divider
     - divider of ``signoff/pll.toml``
     - bias cell, regulator, V-to-I, ring, CML divider, converter, divm
     - extracted ring, other blocks schematic
   * - supply
     - supply of ``signoff/pll.toml``
     - bias cell, regulator, V-to-I, ring, CML divider, converter, with 30 mV of 10 MHz on vdd33
     - extracted ring, other blocks schematic
   * - noise
     - the noise run of the ring and pump
     - ring, pump, bias cell
     - not built yet
   * - ring_sweep
     - ring of ``signoff/pll.toml``, every band
     - bias cell, regulator, V-to-I, ring, its loads
     - extracted ring, other blocks schematic

The spur bench and the noise run are being built. The script already holds their places and enters them as not run until ``signoff/pll.toml`` lists a bench of that name. The ring sweep is the PLL's long ring bench (coverage, band overlap, drift headroom), which the drawn ring's own short bench does not judge. It runs last because it costs the most.

The loop and model benches are not run at the crossings. They judge the closed loop and the model rather than a block, and the loop bench alone takes 2000 to 3000 CPU seconds a corner. The logic bench has no corners, and the controller's flow uses the standard cells' own corners. ``pll_outbuf`` has no bench of its own and is held only by the loop bench, so it is not covered here.

Results
-------

Every figure below comes from one run of ``scripts/crossings.py`` on the circuits of commit 598ce59, with the ring extracted from ``build/gds/pll_ring.gds`` and every other block simulated as its schematic with estimated wire loads. The pump, regulator, ring reach and detector benches ran at the lowest priority beside a CI run, so their wall seconds are long (the detector at slow_cold took 1488 s for 135 CPU seconds). The divider ran alone on two cores at three crossings. The runs entered as not run (the divider at slow_bcs_passives, the supply bench and the ring sweep at every crossing) were left out for time, and the spur bench and the noise run wait for their benches. A row's result is signoff's verdict on the limit of the specification's row.

.. list-table:: Rows at the crossings (signoff sim, one run each)
   :header-rows: 1

   * - Crossing
     - Run
     - Row
     - Figure
     - Limit
     - Result
     - View
     - Command
   * - slow_cold
     - pump
     - pump_match
     - 1.432 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - fast_hot_low
     - pump
     - pump_match
     - 1.31 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - pump
     - pump_match
     - 1.071 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_match
     - 1.874 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_cold
     - regulator
     - regulator_gate_headroom
     - 0.416356 V
     - at least 0.3
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml regulator --corner slow --at temp=-40``
   * - slow_cold
     - regulator
     - regulator_rail_error
     - 0.0402926 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml regulator --corner slow --at temp=-40``
   * - fast_hot_low
     - regulator
     - regulator_gate_headroom
     - 0.572102 V
     - at least 0.3
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml regulator --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - regulator
     - regulator_rail_error
     - 0.270433 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml regulator --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - regulator
     - regulator_gate_headroom
     - 0.886943 V
     - at least 0.3
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml regulator --corner fast_wcs_passives``
   * - fast_wcs_passives
     - regulator
     - regulator_rail_error
     - 0.788958 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml regulator --corner fast_wcs_passives``
   * - slow_bcs_passives
     - regulator
     - regulator_gate_headroom
     - 0.415683 V
     - at least 0.3
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml regulator --corner slow_bcs_passives``
   * - slow_bcs_passives
     - regulator
     - regulator_rail_error
     - 0.00149381 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml regulator --corner slow_bcs_passives``
   * - slow_cold
     - ring_reach
     - ring_reach_drawn
     - 2079.74 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/ring.toml ring --corner slow --at temp=-40``
   * - fast_hot_low
     - ring_reach
     - ring_reach_drawn
     - 2747.66 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/ring.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - ring_reach
     - ring_reach_drawn
     - 2178.26 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings_ring.toml ring --corner fast_wcs_passives``
   * - slow_bcs_passives
     - ring_reach
     - ring_reach_drawn
     - 2601.16 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings_ring.toml ring --corner slow_bcs_passives``
   * - slow_cold
     - spur
     -
     -
     -
     - not run
     -
     - ``signoff sim signoff/pll.toml spur --corner slow --at temp=-40``
   * - fast_hot_low
     - spur
     -
     -
     -
     - not run
     -
     - ``signoff sim signoff/pll.toml spur --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - spur
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml spur --corner fast_wcs_passives``
   * - slow_bcs_passives
     - spur
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml spur --corner slow_bcs_passives``
   * - slow_cold
     - detector
     - detector_lock_flags
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner slow --at temp=-40``
   * - slow_cold
     - detector
     - detector_offset_flags
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner slow --at temp=-40``
   * - slow_cold
     - detector
     - detector_timeout_high
     - 25.23 ns
     - at most 31.25
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner slow --at temp=-40``
   * - slow_cold
     - detector
     - detector_timeout_low
     - 25.64 ns
     - at most 31.25
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner slow --at temp=-40``
   * - slow_cold
     - detector
     - detector_timeout_duty
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner slow --at temp=-40``
   * - fast_hot_low
     - detector
     - detector_lock_flags
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - detector
     - detector_offset_flags
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - detector
     - detector_timeout_high
     - 17.21 ns
     - at most 31.25
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - detector
     - detector_timeout_low
     - 17.33 ns
     - at most 31.25
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - detector
     - detector_timeout_duty
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml detector --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - detector
     - detector_lock_flags
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner fast_wcs_passives``
   * - fast_wcs_passives
     - detector
     - detector_offset_flags
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner fast_wcs_passives``
   * - fast_wcs_passives
     - detector
     - detector_timeout_high
     - 23.89 ns
     - at most 31.25
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner fast_wcs_passives``
   * - fast_wcs_passives
     - detector
     - detector_timeout_low
     - 24.05 ns
     - at most 31.25
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner fast_wcs_passives``
   * - fast_wcs_passives
     - detector
     - detector_timeout_duty
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner fast_wcs_passives``
   * - slow_bcs_passives
     - detector
     - detector_lock_flags
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner slow_bcs_passives``
   * - slow_bcs_passives
     - detector
     - detector_offset_flags
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner slow_bcs_passives``
   * - slow_bcs_passives
     - detector
     - detector_timeout_high
     - 17.79 ns
     - at most 31.25
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner slow_bcs_passives``
   * - slow_bcs_passives
     - detector
     - detector_timeout_low
     - 18 ns
     - at most 31.25
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner slow_bcs_passives``
   * - slow_bcs_passives
     - detector
     - detector_timeout_duty
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner slow_bcs_passives``
   * - slow_cold
     - divider
     - divider_lv_stress
     - 1.1868 V
     - at most 1.32
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_sensitivity
     - 2.935
     - at least 1.5
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_restart
     - 0.713
     - at most 1
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - fast_hot_low
     - divider
     - divider_lv_stress
     - 1.2656 V
     - at most 1.32
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_sensitivity
     - 2.261
     - at least 1.5
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_restart
     - 0.518
     - at most 1
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - divider
     - divider_lv_stress
     - 1.2959 V
     - at most 1.32
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_sensitivity
     - 2.471
     - at least 1.5
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_restart
     - 0.264
     - at most 1
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - slow_bcs_passives
     - divider
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_cold
     - supply
     -
     -
     -
     - not run
     -
     - ``signoff sim signoff/pll.toml supply --corner slow --at temp=-40``
   * - fast_hot_low
     - supply
     -
     -
     -
     - not run
     -
     - ``signoff sim signoff/pll.toml supply --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - supply
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml supply --corner fast_wcs_passives``
   * - slow_bcs_passives
     - supply
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml supply --corner slow_bcs_passives``
   * - slow_cold
     - noise
     -
     -
     -
     - not run
     -
     - ``signoff sim signoff/pll.toml noise --corner slow --at temp=-40``
   * - fast_hot_low
     - noise
     -
     -
     -
     - not run
     -
     - ``signoff sim signoff/pll.toml noise --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - noise
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml noise --corner fast_wcs_passives``
   * - slow_bcs_passives
     - noise
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml noise --corner slow_bcs_passives``
   * - slow_cold
     - ring_sweep
     -
     -
     -
     - not run
     -
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - fast_hot_low
     - ring_sweep
     -
     -
     -
     - not run
     -
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - ring_sweep
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     -
     -
     -
     - not run
     -
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``

.. list-table:: Runs, with each bench's own CPU seconds (the whole command's where the bench prints none)
   :header-rows: 1

   * - Crossing
     - Run
     - Verdict
     - CPU (s)
     - Wall (s)
     - Reason

   * - slow_cold
     - pump
     - pass
     - 26.12
     - 27.7
     -
   * - fast_hot_low
     - pump
     - pass
     - 9.81
     - 10.9
     -
   * - fast_wcs_passives
     - pump
     - pass
     - 18.87
     - 20.3
     -
   * - slow_bcs_passives
     - pump
     - pass
     - 14.52
     - 17.5
     -
   * - slow_cold
     - regulator
     - pass
     - 35
     - 36.5
     -
   * - fast_hot_low
     - regulator
     - pass
     - 39.9
     - 41.9
     -
   * - fast_wcs_passives
     - regulator
     - pass
     - 38.2
     - 39.8
     -
   * - slow_bcs_passives
     - regulator
     - pass
     - 35.1
     - 36.6
     -
   * - slow_cold
     - ring_reach
     - pass
     -
     - 82.6
     -
   * - fast_hot_low
     - ring_reach
     - pass
     -
     - 65
     -
   * - fast_wcs_passives
     - ring_reach
     - pass
     -
     - 86
     -
   * - slow_bcs_passives
     - ring_reach
     - pass
     -
     - 58.6
     -
   * - slow_cold
     - spur
     - not run
     -
     -
     - signoff/pll.toml has no bench spur yet
   * - fast_hot_low
     - spur
     - not run
     -
     -
     - signoff/pll.toml has no bench spur yet
   * - fast_wcs_passives
     - spur
     - not run
     -
     -
     - signoff/pll.toml has no bench spur yet
   * - slow_bcs_passives
     - spur
     - not run
     -
     -
     - signoff/pll.toml has no bench spur yet
   * - slow_cold
     - detector
     - pass
     - 135
     - 1487.8
     -
   * - fast_hot_low
     - detector
     - pass
     - 81.72
     - 85.5
     -
   * - fast_wcs_passives
     - detector
     - pass
     - 126.3
     - 129.3
     -
   * - slow_bcs_passives
     - detector
     - pass
     - 112
     - 113.8
     -
   * - slow_cold
     - divider
     - pass
     - 734.4
     - 289.3
     -
   * - fast_hot_low
     - divider
     - pass
     - 835.3
     - 403
     -
   * - fast_wcs_passives
     - divider
     - pass
     - 636.6
     - 270.1
     -
   * - slow_bcs_passives
     - divider
     - not run
     -
     -
     - no run has been made
   * - slow_cold
     - supply
     - not run
     -
     -
     - no run has been made
   * - fast_hot_low
     - supply
     - not run
     -
     -
     - no run has been made
   * - fast_wcs_passives
     - supply
     - not run
     -
     -
     - no run has been made
   * - slow_bcs_passives
     - supply
     - not run
     -
     -
     - no run has been made
   * - slow_cold
     - noise
     - not run
     -
     -
     - signoff/pll.toml has no bench noise yet
   * - fast_hot_low
     - noise
     - not run
     -
     -
     - signoff/pll.toml has no bench noise yet
   * - fast_wcs_passives
     - noise
     - not run
     -
     -
     - signoff/pll.toml has no bench noise yet
   * - slow_bcs_passives
     - noise
     - not run
     -
     -
     - signoff/pll.toml has no bench noise yet
   * - slow_cold
     - ring_sweep
     - not run
     -
     -
     - no run has been made
   * - fast_hot_low
     - ring_sweep
     - not run
     -
     -
     - no run has been made
   * - fast_wcs_passives
     - ring_sweep
     - not run
     -
     -
     - no run has been made
   * - slow_bcs_passives
     - ring_sweep
     - not run
     -
     -
     - no run has been made

Cases to look at
----------------

No row missed and no bench failed in the runs that were made. No circuit was changed for this page. The figures below have no row of their own, but they move far from the sign-off corners at a crossing, and you should look at them before the corners count as closed.

Pump leakage at fast_hot_low
   With the pump tri-stated (``en`` low, and likewise with ``ref_lost`` high), the pump bench measures 106.1 nA into vctrl (``leak_na``, 106 nA at 0.35 V falling to 97.8 nA at 0.80 V). The pump's block note gives 1.8 nA at tt, 9.4 nA at slow and 1.6 nA at fast, and the other crossings give 0.09 to 9.4 nA, which points at the leakage of fast devices at 85 °C. Which device leaks was not looked for. Over a 2 µs reference dropout this current moves vctrl by about 6.7 mV across C1 and C2 (31.75 pF), inside the 15 mV that the relock budget allows. If the same current reached vctrl in lock, it would give about 106 nA / 49.3 µA × 20.8 ns, or 45 ps, of static phase error, against the 30 ps of the loop bench's ``loop_static_error`` row. That is an estimate from the pump bench: the loop bench was not run at this crossing. The leak was later traced to the released force source and mended (design log, section Pump leakage at a crossing), and the pump bench's row ``pump_off_leakage`` now judges this case at each corner's process. That run of the pump bench gave 6.8 nA at the fast process. The crossings above were not run again with the mended pump.

Pump mismatch at code 1, fast_hot_low
   At code 1 the up and down currents differ by 11.5 % (``code1_mismatch_pct``), against 1.1 to 1.5 % at the other crossings. The ``pump_match`` row judges code 18 only, where the mismatch is 1.3 %. The nominal code is 18, and the loop bench picked code 14 at the fast corner, so a code as low as 1 is far from where the trim lands.

Divider thin-oxide stress
   The largest voltage on a thin-oxide device of the CML divider is 1.2959 V at fast_wcs_passives and 1.2656 V at fast_hot_low, against 1.299 V at the fast corner and the row's 1.32 V. It was not run at slow_bcs_passives.

Regulator headroom
   The follower's gate headroom is lowest at slow_cold (0.416 V) and slow_bcs_passives (0.416 V), against 0.450 V at the slow corner and the row's 0.3 V.
