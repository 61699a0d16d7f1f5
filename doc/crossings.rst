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

Build the drawn ring first, since the ring, spur, divider and supply benches simulate its extraction, then run the target::

    make layout
    make crossings

To run a part, pass the script's options, for example::

    make crossings CROSSING_ARGS="--bench pump,regulator --crossing slow_cold"

``scripts/crossings.py`` runs every bench at every crossing with ``signoff sim``, in the order of the table below and one bench at a time. It prints each bench's printout as the bench ends, then the bench's verdict. After every run it writes ``build/crossings/results.json`` with the command, the exit code, the CPU and wall seconds, every figure that the bench printed and every row with its limit, view and signoff's verdict, and it keeps the run folder and printout under ``build/crossings/CROSSING/``. A row passes where signoff prints it as met and misses otherwise. A run that prints no row or no figure, prints a row as not measured, or exits non-zero without a missed row, is entered as failed, never skipped. A later run of the same bench at the same crossing replaces its entry. The tables below come from ``python3 scripts/crossings.py --table rows`` and ``--table runs``.

To run crossings side by side, give each instance its own results file, then merge the files into ``build/crossings/results.json`` before you print the tables. Every simulator run of the benches takes one of the machine's cores from a shared set (``benches/pllbench/cores.py``) and waits while none is free, so instances side by side never load the machine past its cores::

    make crossings CROSSING_ARGS="--crossing slow_cold --results build/crossings/results_slow_cold.json"
    make crossings CROSSING_ARGS="--crossing fast_hot_low --results build/crossings/results_fast_hot_low.json"
    python3 scripts/crossings.py --merge build/crossings/results_slow_cold.json build/crossings/results_fast_hot_low.json

A later file's run replaces an earlier one's. After a change to how the script reads a printout, ``python3 scripts/crossings.py --reread`` reads every run of the results file again from its printout and run folder under ``build/crossings/``, without running anything.

The make target is not part of CI. In the runs below a crossing took 19 to 26 minutes of wall time on a shared machine, most of it in the spur bench (390 to 548 s, with its eight mismatch samples), the supply bench (219 to 367 s), the ring sweep (242 to 286 s) and the divider (199 to 242 s).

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
     - extracted ring, other blocks schematic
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
   * - ring_sweep
     - ring of ``signoff/pll.toml``, every band
     - bias cell, regulator, V-to-I, ring, its loads
     - extracted ring, other blocks schematic

The script enters a run as not run where its configuration lists no bench of that name. The ring sweep is the PLL's long ring bench (coverage, band overlap, drift headroom), which the drawn ring's own short bench does not judge. It runs last, after the block benches.

The loop and model benches are not run at the crossings. They judge the closed loop and the model rather than a block, and the loop bench alone takes 2000 to 3000 CPU seconds a corner. The logic bench has no corners, and the controller's flow uses the standard cells' own corners. ``pll_outbuf`` has no bench of its own and is held only by the loop bench, so it is not covered here. The noise estimate is part of the model bench, and so it is not run at the crossings either.

Results
-------

Every figure below comes from one run of each bench at each crossing on the circuits of commit 3bf9681, with the ring extracted from ``build/gds/pll_ring.gds`` and every other block simulated as its schematic with estimated wire loads. The circuits did not change after that commit. The pump, regulator, ring reach, detector and ring sweep runs used the benches of 3bf9681. The spur, divider and supply runs used the benches of 5a0e865 (the divider and supply runs were made on abbf801, whose divider and supply benches are the same), whose decks start from mended operating points, whose divider waits 2.5 ns after a band step and whose spur probe reads 2.5 ns windows (design log, section Operating points that stalled in gmin stepping). The View column gives the view of each row. A row's result is signoff's verdict on the limit of the specification's row.

The runs on the benches of 3bf9681 were made by three instances of the script, never more than two at a time, each with its own results file and up to five ngspice processes in all, on a machine that carried other work as well (load average 4 to 7). The later runs were made by four instances at once, one a crossing, with every simulator run taking one of the machine's eight cores from the benches' shared set. The wall seconds are therefore those of a shared machine, and the CPU seconds, which cover the whole ``signoff sim`` command with every deck it ran, are the figures to compare. The results files were merged with ``--merge``, each later run replacing the earlier one of the same bench and crossing, and the tables are the output of ``--table rows`` and ``--table runs`` on the merged file.

Of the 32 runs, 27 pass, the pump bench misses rows at every crossing, and the spur bench at slow_cold failed because its mismatch sample 6 gave no value. No failure is a row that the circuit missed. Both are described under Cases to look at.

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
     - 1.447 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - slow_cold
     - pump
     - pump_off_leakage
     - 0.086 nA
     - at most 10
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - slow_cold
     - pump
     - pump_pulsed_match
     - 12.39 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - slow_cold
     - pump
     - pump_static_error
     - 66.2 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - fast_hot_low
     - pump
     - pump_match
     - 1.231 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - pump
     - pump_off_leakage
     - 6.775 nA
     - at most 10
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - pump
     - pump_pulsed_match
     - 12.18 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - pump
     - pump_static_error
     - 62.07 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - pump
     - pump_match
     - 1.074 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - fast_wcs_passives
     - pump
     - pump_off_leakage
     - 6.781 nA
     - at most 10
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - fast_wcs_passives
     - pump
     - pump_pulsed_match
     - 4.597 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - fast_wcs_passives
     - pump
     - pump_static_error
     - 80.92 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_match
     - 1.887 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_off_leakage
     - 6.155 nA
     - at most 10
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_pulsed_match
     - 19.37 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_static_error
     - 25.26 ps
     - at most 30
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
     - failed
     -
     - ``signoff sim signoff/pll.toml spur --corner slow --at temp=-40``
   * - fast_hot_low
     - spur
     - reference_spur
     - -67.16 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml spur --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - spur
     - reference_spur_mismatch
     - -65.85 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml spur --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - spur
     - reference_spur
     - -69.17 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner fast_wcs_passives``
   * - fast_wcs_passives
     - spur
     - reference_spur_mismatch
     - -67.31 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner fast_wcs_passives``
   * - slow_bcs_passives
     - spur
     - reference_spur
     - -62.56 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner slow_bcs_passives``
   * - slow_bcs_passives
     - spur
     - reference_spur_mismatch
     - -61.45 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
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
   * - slow_cold
     - detector
     - detector_reset_delay
     - 423.7 ps
     - at least 150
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
   * - fast_hot_low
     - detector
     - detector_reset_delay
     - 283.1 ps
     - at least 150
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
   * - fast_wcs_passives
     - detector
     - detector_reset_delay
     - 230.1 ps
     - at least 150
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
   * - slow_bcs_passives
     - detector
     - detector_reset_delay
     - 416.8 ps
     - at least 150
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml detector --corner slow_bcs_passives``
   * - slow_cold
     - divider
     - divider_lv_stress
     - 1.1873 V
     - at most 1.32
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_sensitivity
     - 3.022
     - at least 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_restart
     - 0.655
     - at most 1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - fast_hot_low
     - divider
     - divider_lv_stress
     - 1.2597 V
     - at most 1.32
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_sensitivity
     - 2.348
     - at least 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_restart
     - 0.47
     - at most 1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - divider
     - divider_lv_stress
     - 1.2962 V
     - at most 1.32
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_sensitivity
     - 2.439
     - at least 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_restart
     - 0.54
     - at most 1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - slow_bcs_passives
     - divider
     - divider_lv_stress
     - 1.2562 V
     - at most 1.32
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_bcs_passives
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_bcs_passives
     - divider
     - divider_sensitivity
     - 2.634
     - at least 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_bcs_passives
     - divider
     - divider_restart
     - 0.299
     - at most 1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_cold
     - supply
     - supply_ripple_jitter
     - 0.5863 ps
     - at most 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml supply --corner slow --at temp=-40``
   * - fast_hot_low
     - supply
     - supply_ripple_jitter
     - 0.3641 ps
     - at most 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml supply --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - supply
     - supply_ripple_jitter
     - 0.5085 ps
     - at most 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml supply --corner fast_wcs_passives``
   * - slow_bcs_passives
     - supply
     - supply_ripple_jitter
     - 0.4245 ps
     - at most 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml supply --corner slow_bcs_passives``
   * - slow_cold
     - ring_sweep
     - output_coverage_low
     - 713.2 MHz
     - at most 1152
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - output_coverage_high
     - 2066.8 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - band_overlap
     - 79.1 %
     - at least 15
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - lock_over_temperature
     - 4.23 %
     - at least 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - ring_latch_free
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - ring_gain_linearity_low
     - 0.982
     - at least 0.9
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - ring_gain_linearity_high
     - 1.027
     - at most 1.1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - fast_hot_low
     - ring_sweep
     - output_coverage_low
     - 1077.6 MHz
     - at most 1152
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - output_coverage_high
     - 2737.5 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - band_overlap
     - 68.1 %
     - at least 15
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - lock_over_temperature
     - 3.93 %
     - at least 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - ring_latch_free
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - ring_gain_linearity_low
     - 0.986
     - at least 0.9
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - ring_gain_linearity_high
     - 1.009
     - at most 1.1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - ring_sweep
     - output_coverage_low
     - 721.2 MHz
     - at most 1152
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - output_coverage_high
     - 2165 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - band_overlap
     - 78.9 %
     - at least 15
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - lock_over_temperature
     - 5.01 %
     - at least 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - ring_latch_free
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - ring_gain_linearity_low
     - 0.972
     - at least 0.9
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - ring_gain_linearity_high
     - 1.028
     - at most 1.1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - output_coverage_low
     - 1054.8 MHz
     - at most 1152
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - output_coverage_high
     - 2591.2 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - band_overlap
     - 68.8 %
     - at least 15
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - lock_over_temperature
     - 5.49 %
     - at least 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - ring_latch_free
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - ring_gain_linearity_low
     - 0.978
     - at least 0.9
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - ring_gain_linearity_high
     - 1.03
     - at most 1.1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``

.. list-table:: Runs, with the CPU seconds of the whole signoff sim command
   :header-rows: 1

   * - Crossing
     - Run
     - Verdict
     - CPU (s)
     - Wall (s)
     - Reason
   * - slow_cold
     - pump
     - miss
     - 181.6
     - 91.7
     -
   * - fast_hot_low
     - pump
     - miss
     - 68.7
     - 68.3
     -
   * - fast_wcs_passives
     - pump
     - miss
     - 154.3
     - 84.4
     -
   * - slow_bcs_passives
     - pump
     - miss
     - 150
     - 75
     -
   * - slow_cold
     - regulator
     - pass
     - 21
     - 20.7
     -
   * - fast_hot_low
     - regulator
     - pass
     - 19.6
     - 19.2
     -
   * - fast_wcs_passives
     - regulator
     - pass
     - 18.7
     - 18.3
     -
   * - slow_bcs_passives
     - regulator
     - pass
     - 19.4
     - 18.9
     -
   * - slow_cold
     - ring_reach
     - pass
     - 41.1
     - 41.1
     -
   * - fast_hot_low
     - ring_reach
     - pass
     - 40.7
     - 40.4
     -
   * - fast_wcs_passives
     - ring_reach
     - pass
     - 39
     - 38.6
     -
   * - slow_bcs_passives
     - ring_reach
     - pass
     - 32.9
     - 32.8
     -
   * - slow_cold
     - spur
     - failed
     - 1323.5
     - 862.3
     - spur: a row line can't be read: row reference_spur_mismatch, not measured: 1 of 8 runs gave no value: at slow temp=-40.0 sample 6, the command of bench spur exited with 1: retries = 1; see ``build/crossings/slow_cold/spur/spec/spur/slow_temp_-40.0_sample_6/command.log``; exit code 1
   * - fast_hot_low
     - spur
     - pass
     - 965.4
     - 780
     -
   * - fast_wcs_passives
     - spur
     - pass
     - 1073.7
     - 810.1
     -
   * - slow_bcs_passives
     - spur
     - pass
     - 971.2
     - 784.7
     -
   * - slow_cold
     - detector
     - pass
     - 68
     - 67.6
     -
   * - fast_hot_low
     - detector
     - pass
     - 101.4
     - 101.1
     -
   * - fast_wcs_passives
     - detector
     - pass
     - 105.7
     - 105.6
     -
   * - slow_bcs_passives
     - detector
     - pass
     - 60.8
     - 60
     -
   * - slow_cold
     - divider
     - pass
     - 665.3
     - 254.7
     -
   * - fast_hot_low
     - divider
     - pass
     - 348
     - 161
     -
   * - fast_wcs_passives
     - divider
     - pass
     - 521.1
     - 327.1
     -
   * - slow_bcs_passives
     - divider
     - pass
     - 365.9
     - 169.9
     -
   * - slow_cold
     - supply
     - pass
     - 447.7
     - 247.5
     -
   * - fast_hot_low
     - supply
     - pass
     - 460.5
     - 288
     -
   * - fast_wcs_passives
     - supply
     - pass
     - 474.2
     - 264.5
     -
   * - slow_bcs_passives
     - supply
     - pass
     - 487.1
     - 269
     -
   * - slow_cold
     - ring_sweep
     - pass
     - 513.5
     - 286
     -
   * - fast_hot_low
     - ring_sweep
     - pass
     - 484.5
     - 267.9
     -
   * - fast_wcs_passives
     - ring_sweep
     - pass
     - 514.7
     - 284.9
     -
   * - slow_bcs_passives
     - ring_sweep
     - pass
     - 444.1
     - 242.1
     -

Pump and spur on the circuits of 306bb10
----------------------------------------

The pump and spur benches were run again at the four crossings on the circuits and benches of 306bb10, whose pump is the product's third design. Every other bench above was run on the circuits of 3bf9681. One instance of the script ran the eight runs in turn, with the machine's eight cores shared with other simulations (load average 9 to 11), so compare the CPU seconds rather than the wall seconds. These runs replace none of the rows above, which belong to the older circuits.

Of the 8 runs, 3 pass. The pump bench misses rows at every crossing, and the spur bench at slow_cold failed again because two of its mismatch samples gave no value. Both are described under Cases to look at.

.. list-table:: Pump and spur rows at the crossings, circuits of 306bb10 (signoff sim, one run each)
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
     - 1.447 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - slow_cold
     - pump
     - pump_pulsed_match
     - 12.2 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - slow_cold
     - pump
     - pump_static_error
     - 66.76 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - fast_hot_low
     - pump
     - pump_match
     - 1.231 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - pump
     - pump_pulsed_match
     - 10.91 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - pump
     - pump_static_error
     - 62.62 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - pump
     - pump_match
     - 1.074 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - fast_wcs_passives
     - pump
     - pump_pulsed_match
     - 4.356 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - fast_wcs_passives
     - pump
     - pump_static_error
     - 80.44 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_match
     - 1.887 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_pulsed_match
     - 18.04 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_static_error
     - 25.79 ps
     - at most 30
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_cold
     - spur
     -
     -
     -
     - failed
     -
     - ``signoff sim signoff/pll.toml spur --corner slow --at temp=-40``
   * - fast_hot_low
     - spur
     - reference_spur
     - -67.73 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml spur --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - spur
     - reference_spur_mismatch
     - -66.35 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml spur --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - spur
     - reference_spur
     - -69 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner fast_wcs_passives``
   * - fast_wcs_passives
     - spur
     - reference_spur_mismatch
     - -68.11 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner fast_wcs_passives``
   * - slow_bcs_passives
     - spur
     - reference_spur
     - -63.24 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner slow_bcs_passives``
   * - slow_bcs_passives
     - spur
     - reference_spur_mismatch
     - -61.74 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner slow_bcs_passives``

.. list-table:: Pump and spur runs at the crossings, circuits of 306bb10
   :header-rows: 1

   * - Crossing
     - Run
     - Verdict
     - CPU (s)
     - Wall (s)
     - Reason
   * - slow_cold
     - pump
     - miss
     - 87.7
     - 86.9
     -
   * - fast_hot_low
     - pump
     - miss
     - 99.5
     - 525.1
     -
   * - fast_wcs_passives
     - pump
     - miss
     - 112.7
     - 465
     -
   * - slow_bcs_passives
     - pump
     - miss
     - 97.4
     - 628.3
     -
   * - slow_cold
     - spur
     - failed
     - 1075.2
     - 964.1
     - spur: a row line can't be read: row reference_spur_mismatch, not measured: 2 of 8 runs gave no value: at slow temp=-40.0 sample 1, the command of bench spur exited with 1: retries = 0; see ``build/crossings/slow_cold/spur/spec/spur/slow_temp_-40.0_sample_1/command.log``; exit code 1
   * - fast_hot_low
     - spur
     - pass
     - 684.7
     - 331.2
     -
   * - fast_wcs_passives
     - spur
     - pass
     - 780.1
     - 297.2
     -
   * - slow_bcs_passives
     - spur
     - pass
     - 781.3
     - 274
     -

Runs on the circuits of 93a08a8
-------------------------------

The pump, regulator, ring reach, spur, divider, supply and ring sweep benches were run again at the four crossings on commit 93a08a8, whose regulator compares the rail with a copy of the setpoint current (the note Bias cell and ring-rail regulator, section Regulator) and whose bias cell has the output ``iref_ok`` for it. These are the benches whose blocks changed since 3bf9681. The detector did not change and was not run again. The powerup and gating benches are new and are not part of ``make crossings``. Four instances of the script ran at once, one a crossing, with every simulator run taking one of the machine's eight cores from the shared set, and each crossing took 27 to 30 minutes of wall time and 2,370 to 2,900 CPU seconds.

Of the 28 runs, 24 pass. The pump bench misses pump_pulsed_match or pump_static_error at every crossing, as on 306bb10 and with the same figures to within 0.05 ps, because the pump and its drive did not change. Every other row holds at every crossing. The spur bench at slow_cold, which failed on 306bb10, ran all eight mismatch samples this time, and its admittance decks converged at every level.

.. list-table:: Rows at the crossings, circuits of 93a08a8 (signoff sim, one run each)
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
     - 1.447 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - slow_cold
     - pump
     - pump_pulsed_match
     - 12.2 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - slow_cold
     - pump
     - pump_static_error
     - 66.72 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner slow --at temp=-40``
   * - fast_hot_low
     - pump
     - pump_match
     - 1.231 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - pump
     - pump_pulsed_match
     - 10.91 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - pump
     - pump_static_error
     - 62.62 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim signoff/pll.toml pump --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - pump
     - pump_match
     - 1.074 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - fast_wcs_passives
     - pump
     - pump_pulsed_match
     - 4.356 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - fast_wcs_passives
     - pump
     - pump_static_error
     - 80.44 ps
     - at most 30
     - miss
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner fast_wcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_match
     - 1.887 %
     - at most 4
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_pulsed_match
     - 18.04 %
     - at most 5
     - miss
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_bcs_passives
     - pump
     - pump_static_error
     - 25.79 ps
     - at most 30
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml pump --corner slow_bcs_passives``
   * - slow_cold
     - regulator
     - regulator_gate_headroom
     - 0.418018 V
     - at least 0.3
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml regulator --corner slow --at temp=-40``
   * - slow_cold
     - regulator
     - regulator_rail_error
     - 1.46114 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml regulator --corner slow --at temp=-40``
   * - fast_hot_low
     - regulator
     - regulator_gate_headroom
     - 0.572949 V
     - at least 0.3
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml regulator --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - regulator
     - regulator_rail_error
     - 2.03199 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim signoff/pll.toml regulator --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - regulator
     - regulator_gate_headroom
     - 0.88814 V
     - at least 0.3
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml regulator --corner fast_wcs_passives``
   * - fast_wcs_passives
     - regulator
     - regulator_rail_error
     - 0.542677 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml regulator --corner fast_wcs_passives``
   * - slow_bcs_passives
     - regulator
     - regulator_gate_headroom
     - 0.416679 V
     - at least 0.3
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml regulator --corner slow_bcs_passives``
   * - slow_bcs_passives
     - regulator
     - regulator_rail_error
     - 1.84559 %
     - at most 5
     - pass
     - schematic
     - ``signoff sim tests/cases/crossings.toml regulator --corner slow_bcs_passives``
   * - slow_cold
     - ring_reach
     - ring_reach_drawn
     - 2087.38 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/ring.toml ring --corner slow --at temp=-40``
   * - fast_hot_low
     - ring_reach
     - ring_reach_drawn
     - 2758.46 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/ring.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - ring_reach
     - ring_reach_drawn
     - 2185.79 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings_ring.toml ring --corner fast_wcs_passives``
   * - slow_bcs_passives
     - ring_reach
     - ring_reach_drawn
     - 2615.75 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings_ring.toml ring --corner slow_bcs_passives``
   * - slow_cold
     - spur
     - reference_spur
     - -66.19 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml spur --corner slow --at temp=-40``
   * - slow_cold
     - spur
     - reference_spur_mismatch
     - -63.27 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml spur --corner slow --at temp=-40``
   * - fast_hot_low
     - spur
     - reference_spur
     - -67.73 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml spur --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - spur
     - reference_spur_mismatch
     - -65.33 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml spur --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - spur
     - reference_spur
     - -69 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner fast_wcs_passives``
   * - fast_wcs_passives
     - spur
     - reference_spur_mismatch
     - -67.82 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner fast_wcs_passives``
   * - slow_bcs_passives
     - spur
     - reference_spur
     - -63.23 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner slow_bcs_passives``
   * - slow_bcs_passives
     - spur
     - reference_spur_mismatch
     - -62.3 dBc
     - at most -35
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml spur --corner slow_bcs_passives``
   * - slow_cold
     - divider
     - divider_lv_stress
     - 1.1888 V
     - at most 1.32
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_sensitivity
     - 3.099
     - at least 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - slow_cold
     - divider
     - divider_restart
     - 0.673
     - at most 1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40``
   * - fast_hot_low
     - divider
     - divider_lv_stress
     - 1.2497 V
     - at most 1.32
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_sensitivity
     - 2.315
     - at least 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - divider
     - divider_restart
     - 0.49
     - at most 1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml divider --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - divider
     - divider_lv_stress
     - 1.2955 V
     - at most 1.32
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_sensitivity
     - 2.36
     - at least 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - fast_wcs_passives
     - divider
     - divider_restart
     - 0.567
     - at most 1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner fast_wcs_passives``
   * - slow_bcs_passives
     - divider
     - divider_lv_stress
     - 1.2389 V
     - at most 1.32
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_bcs_passives
     - divider
     - divider_count
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_bcs_passives
     - divider
     - divider_sensitivity
     - 2.945
     - at least 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_bcs_passives
     - divider
     - divider_restart
     - 0.643
     - at most 1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml divider --corner slow_bcs_passives``
   * - slow_cold
     - supply
     - supply_ripple_jitter
     - 0.2099 ps
     - at most 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml supply --corner slow --at temp=-40``
   * - fast_hot_low
     - supply
     - supply_ripple_jitter
     - 0.1577 ps
     - at most 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml supply --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - supply
     - supply_ripple_jitter
     - 0.1809 ps
     - at most 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml supply --corner fast_wcs_passives``
   * - slow_bcs_passives
     - supply
     - supply_ripple_jitter
     - 0.1542 ps
     - at most 1.5
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml supply --corner slow_bcs_passives``
   * - slow_cold
     - ring_sweep
     - output_coverage_low
     - 716.6 MHz
     - at most 1152
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - output_coverage_high
     - 2082.2 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - band_overlap
     - 78.7 %
     - at least 15
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - lock_over_temperature
     - 4.82 %
     - at least 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - ring_latch_free
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - ring_gain_linearity_low
     - 0.968
     - at least 0.9
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - slow_cold
     - ring_sweep
     - ring_gain_linearity_high
     - 1.031
     - at most 1.1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner slow --at temp=-40``
   * - fast_hot_low
     - ring_sweep
     - output_coverage_low
     - 1082.9 MHz
     - at most 1152
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - output_coverage_high
     - 2753.2 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - band_overlap
     - 67.9 %
     - at least 15
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - lock_over_temperature
     - 4.64 %
     - at least 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - ring_latch_free
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - ring_gain_linearity_low
     - 0.972
     - at least 0.9
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_hot_low
     - ring_sweep
     - ring_gain_linearity_high
     - 1.017
     - at most 1.1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim signoff/pll.toml ring --corner fast --at temp=85 --at vdd=1.14 --at vdd33=3.135``
   * - fast_wcs_passives
     - ring_sweep
     - output_coverage_low
     - 724.8 MHz
     - at most 1152
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - output_coverage_high
     - 2180.4 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - band_overlap
     - 78.7 %
     - at least 15
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - lock_over_temperature
     - 3.83 %
     - at least 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - ring_latch_free
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - ring_gain_linearity_low
     - 0.964
     - at least 0.9
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - fast_wcs_passives
     - ring_sweep
     - ring_gain_linearity_high
     - 1.032
     - at most 1.1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner fast_wcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - output_coverage_low
     - 1059.9 MHz
     - at most 1152
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - output_coverage_high
     - 2610.2 MHz
     - at least 1536
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - band_overlap
     - 68.9 %
     - at least 15
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - lock_over_temperature
     - 5.51 %
     - at least 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - ring_latch_free
     - 0
     - at most 0
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - ring_gain_linearity_low
     - 0.935
     - at least 0.9
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``
   * - slow_bcs_passives
     - ring_sweep
     - ring_gain_linearity_high
     - 1.028
     - at most 1.1
     - pass
     - extracted ring, other blocks schematic
     - ``signoff sim tests/cases/crossings.toml ring --corner slow_bcs_passives``

.. list-table:: Runs at the crossings, circuits of 93a08a8
   :header-rows: 1

   * - Crossing
     - Run
     - Verdict
     - CPU (s)
     - Wall (s)
     - Reason
   * - slow_cold
     - pump
     - miss
     - 169.4
     - 174.3
     -
   * - fast_hot_low
     - pump
     - miss
     - 151.2
     - 155.1
     -
   * - fast_wcs_passives
     - pump
     - miss
     - 169.2
     - 173.3
     -
   * - slow_bcs_passives
     - pump
     - miss
     - 157.5
     - 162
     -
   * - slow_cold
     - regulator
     - pass
     - 35.1
     - 34.8
     -
   * - fast_hot_low
     - regulator
     - pass
     - 27
     - 26.5
     -
   * - fast_wcs_passives
     - regulator
     - pass
     - 33.5
     - 33.2
     -
   * - slow_bcs_passives
     - regulator
     - pass
     - 27.1
     - 26.7
     -
   * - slow_cold
     - ring_reach
     - pass
     - 75.4
     - 110.8
     -
   * - fast_hot_low
     - ring_reach
     - pass
     - 60.2
     - 63
     -
   * - fast_wcs_passives
     - ring_reach
     - pass
     - 67.6
     - 91.4
     -
   * - slow_bcs_passives
     - ring_reach
     - pass
     - 54.4
     - 58.1
     -
   * - slow_cold
     - spur
     - pass
     - 1301
     - 896.7
     -
   * - fast_hot_low
     - spur
     - pass
     - 1045
     - 745.9
     -
   * - fast_wcs_passives
     - spur
     - pass
     - 1080.7
     - 716.1
     -
   * - slow_bcs_passives
     - spur
     - pass
     - 975.5
     - 754.1
     -
   * - slow_cold
     - divider
     - pass
     - 543.2
     - 227.3
     -
   * - fast_hot_low
     - divider
     - pass
     - 392.4
     - 244.6
     -
   * - fast_wcs_passives
     - divider
     - pass
     - 475.4
     - 239.6
     -
   * - slow_bcs_passives
     - divider
     - pass
     - 355.9
     - 239.2
     -
   * - slow_cold
     - supply
     - pass
     - 360.9
     - 204.3
     -
   * - fast_hot_low
     - supply
     - pass
     - 381.7
     - 211.8
     -
   * - fast_wcs_passives
     - supply
     - pass
     - 385.2
     - 293.7
     -
   * - slow_bcs_passives
     - supply
     - pass
     - 390.1
     - 221.3
     -
   * - slow_cold
     - ring_sweep
     - pass
     - 417.6
     - 154.8
     -
   * - fast_hot_low
     - ring_sweep
     - pass
     - 427.4
     - 172.3
     -
   * - fast_wcs_passives
     - ring_sweep
     - pass
     - 427.5
     - 166.8
     -
   * - slow_bcs_passives
     - ring_sweep
     - pass
     - 409.1
     - 218.7
     -

Cases to look at
----------------

No circuit was changed for this page. The table below sets the judged figures of the crossings beside those of the sign-off corners in the CI run of 5a0e865 (``signoff run`` of ``signoff/pll.toml``, and of ``signoff/ring.toml`` for ring_reach_drawn). In that CI run, too, the ring, spur, divider and supply benches simulate the extracted ring, and the pump, regulator and detector benches the schematic. Each crossing's figure comes from that crossing's run of the row's bench in the tables above. The mismatch row gives the worst sample, and note that the CI run draws its eight samples at tt while the crossings draw them at the crossing. The flag rows (detector_lock_flags, detector_offset_flags, detector_timeout_duty, divider_count and ring_latch_free) read 0 everywhere and are left out.

Two cells come from the kept logs of the failed spur run at slow_cold: reference_spur, which its nominal run met, and reference_spur_mismatch, the worst of the seven samples that finished. A blank cell has no figure. pump_off_leakage is taken at 85 °C with both supplies 5 % low, except at slow_cold, where the crossing's -40 °C replaces the row's temperature. At fast_hot_low the pump bench runs exactly the condition in which the CI run judges pump_off_leakage at fast, and its figures equal the CI run's there.

.. list-table:: Judged figures at the sign-off corners (CI run of 5a0e865) and at the crossings (runs above)
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - fast_wcs_passives
     - slow_bcs_passives
   * - pump_match
     - at most 4 %
     - schematic
     - 0.8379
     - 1.451
     - 0.893
     - 1.447
     - 1.231
     - 1.074
     - 1.887
   * - pump_off_leakage
     - at most 10 nA
     - schematic
     - 6.685
     - 6.155
     - 6.775
     - 0.086
     - 6.775
     - 6.781
     - 6.155
   * - pump_pulsed_match
     - at most 5 %
     - schematic
     - 6.094
     - 10
     - 3.257
     - 12.39
     - 12.18
     - 4.597
     - 19.37
   * - pump_static_error
     - at most 30 ps
     - schematic
     - 54.43
     - 12.28
     - 63.25
     - 66.2
     - 62.07
     - 80.92
     - 25.26
   * - regulator_gate_headroom
     - at least 0.3 V
     - schematic
     - 0.6573
     - 0.450049
     - 0.86477
     - 0.416356
     - 0.572102
     - 0.886943
     - 0.415683
   * - regulator_rail_error
     - at most 5 %
     - schematic
     - 0.196932
     - 0.295864
     - 0.835443
     - 0.0402926
     - 0.270433
     - 0.788958
     - 0.00149381
   * - ring_reach_drawn
     - at least 1536 MHz
     - extracted ring
     - 2361.47
     - 1966.99
     - 2897.24
     - 2079.74
     - 2747.66
     - 2178.26
     - 2601.16
   * - reference_spur
     - at most -35 dBc
     - extracted ring
     - -66.44
     - -64.29
     - -68.45
     - -66.21
     - -67.16
     - -69.17
     - -62.56
   * - reference_spur_mismatch
     - at most -35 dBc
     - extracted ring
     - -65.53
     -
     -
     - -63.08
     - -65.85
     - -67.31
     - -61.45
   * - detector_timeout_high
     - at most 31.25 ns
     - schematic
     - 20.57
     - 25.26
     - 16.55
     - 25.23
     - 17.21
     - 23.89
     - 17.79
   * - detector_timeout_low
     - at most 31.25 ns
     - schematic
     - 20.72
     - 25.5
     - 16.68
     - 25.64
     - 17.33
     - 24.05
     - 18
   * - detector_reset_delay
     - at least 150 ps
     - schematic
     - 300.7
     - 438.1
     - 230.1
     - 423.7
     - 283.1
     - 230.1
     - 416.8
   * - divider_lv_stress
     - at most 1.32 V
     - extracted ring
     - 1.2365
     - 1.2391
     - 1.2988
     - 1.1873
     - 1.2597
     - 1.2962
     - 1.2562
   * - divider_sensitivity
     - at least 1.5
     - extracted ring
     - 2.587
     - 3.417
     - 1.914
     - 3.022
     - 2.348
     - 2.439
     - 2.634
   * - divider_restart
     - at most 1
     - extracted ring
     - 0.809
     - 0.73
     - 0.567
     - 0.655
     - 0.47
     - 0.54
     - 0.299
   * - supply_ripple_jitter
     - at most 1.5 ps
     - extracted ring
     - 0.4308
     - 0.4074
     - 0.5404
     - 0.5863
     - 0.3641
     - 0.5085
     - 0.4245
   * - output_coverage_low
     - at most 1152 MHz
     - extracted ring
     - 872.1
     - 737.4
     - 1037.2
     - 713.2
     - 1077.6
     - 721.2
     - 1054.8
   * - output_coverage_high
     - at least 1536 MHz
     - extracted ring
     - 2350.7
     - 1958
     - 2883.9
     - 2066.8
     - 2737.5
     - 2165
     - 2591.2
   * - band_overlap
     - at least 15 %
     - extracted ring
     - 73.2
     - 67.5
     - 79.7
     - 79.1
     - 68.1
     - 78.9
     - 68.8
   * - lock_over_temperature
     - at least 0 %
     - extracted ring
     - 5.64
     - 4.2
     - 5.73
     - 4.23
     - 3.93
     - 5.01
     - 5.49
   * - ring_gain_linearity_low
     - at least 0.9
     - extracted ring
     - 0.986
     - 0.973
     - 0.97
     - 0.982
     - 0.986
     - 0.972
     - 0.978
   * - ring_gain_linearity_high
     - at most 1.1
     - extracted ring
     - 1.022
     - 1.012
     - 1.027
     - 1.027
     - 1.009
     - 1.028
     - 1.03

The pump leakage that the run of 598ce59 found at fast_hot_low (106.1 nA) is gone with the mended pump: pump_off_leakage reads 6.775 nA there and 0.086 to 6.781 nA at the other crossings, against 10 nA.

Pump driven by the detector
   From the pump runs, on the schematic. pump_pulsed_match misses at slow_cold (12.39 %), fast_hot_low (12.18 %) and slow_bcs_passives (19.37 %), each at V_hi, and pump_static_error misses at slow_cold (66.2 ps at V_lo), fast_hot_low (62.07 ps at V_lo) and fast_wcs_passives (80.92 ps at V_hi). Both rows are on the pending list already, with 10.0 % at slow and 63.25 ps at fast in the CI run. Two crossings go well past those figures. At slow_bcs_passives the down current at V_hi is 46.72 µA against 38.47 µA up, and at fast_wcs_passives the balance moves from +6.67 ps at V_lo to -80.92 ps at V_hi. At slow_cold it runs from +66.2 ps at V_lo to -47.45 ps at V_hi, which is the slope over the window that the design log traces to the switches' turn-on thresholds (section Pulsed pump current at the ends of the window). A new steering should be judged at slow_bcs_passives and fast_wcs_passives as well as at the sign-off corners.

Pump mismatch at code 1
   From the pump runs, on the schematic. At code 1 the up and down currents differ by 4.457 % at fast_hot_low and by 5.25 % at fast_wcs_passives under the leakage row's condition (85 °C, both supplies 5 % low), against 1.33 to 1.49 % in the other conditions of the crossings' pump runs. The pump_match row judges code 18 only (1.07 to 1.89 % in these runs). The run of 598ce59 gave 11.5 % at fast_hot_low. The nominal code is 18, and the loop bench picked code 14 at fast in the CI run, so a code as low as 1 is far from where the trim lands.

Spur bench probe at the cold crossings
   On the benches of 3bf9681 the spur runs at slow_cold and fast_wcs_passives stopped in the bench's probe, before any spur was computed (``spur: 2 zero crossings between 6.00 and 7.50 ns``). The probe switches the ring from band 8 to band 24 at V_mid and needs three zero crossings of the output in its window. At both crossings band 24 runs at about 0.93 GHz, so a 1.5 ns window held two or three crossings, depending on the phase of the wave. The ring oscillated, and the failure lay in the probe's window, not in the circuit. The probe now reads 2.5 ns windows, and the runs on the later benches read band 24 at 889 to 948 MHz at these two crossings, mismatch samples included.

Operating points at the crossings
   On the benches of 3bf9681 three decks stopped in ngspice at the initial time point (``Timestep too small``) through all five option sets of the bench's retries: the divider's band-search deck ``bands_28_3`` at slow_bcs_passives, the ring deck of the spur bench's mismatch sample 1 at slow_bcs_passives and the probe deck of sample 7 at fast_wcs_passives. ngspice named the bias cell's deep n-well diode and a ring HBT, which are only the first nodes to turn NaN once the operating point has failed. The benches now hold the shared driver nets at their levels through the operating point, which the design log traces in the section Operating points that stalled in gmin stepping, and the divider and spur runs at these crossings passed with the later benches.

Spur bench at slow_cold
   From the spur run at slow_cold, extracted ring. The nominal run met reference_spur at -66.21 dBc and seven mismatch samples gave -66.88 to -63.08 dBc, but sample 6 gave no value, so the run is entered as failed. Its probe's first attempt stopped with a time step too small, and the retry's operating point held the regulator's rail at 2 uV, so the ring never ran and the probe found no zero crossing. In six other samples the lock decks needed one to three retries each before they ran. The sign-off corners ran every spur deck without a retry in the CI run. The design log gives what is known of these operating points (section Operating points that stalled in gmin stepping). Log: ``build/crossings/slow_cold/spur/spec/spur/slow_temp_-40.0_sample_6/command.log``.

Pump on the circuits of 306bb10
   From the pump runs of 306bb10, on the schematic. pump_pulsed_match misses at slow_cold (12.2 %), fast_hot_low (10.91 %) and slow_bcs_passives (18.04 %) and passes at fast_wcs_passives (4.356 %). pump_static_error misses at slow_cold (66.76 ps), fast_hot_low (62.62 ps) and fast_wcs_passives (80.44 ps) and passes at slow_bcs_passives (25.79 ps). These are close to the figures of 3bf9681 above, and the same two crossings, slow_bcs_passives for the match and fast_wcs_passives for the balance, lie furthest past the sign-off corners. pump_match (1.07 to 1.89 %) and pump_off_leakage hold at every crossing.

Spur bench at slow_cold, circuits of 306bb10
   From the spur run of 306bb10 at slow_cold, extracted ring. The nominal run met reference_spur at -66.16 dBc, but mismatch samples 1 and 5 gave no value, so the run is entered as failed. In both, the admittance deck (an AC run of vctrl with the pump idle at V_lo, V_mid and V_hi) lost its operating point at V_hi: dynamic and true gmin stepping and source stepping all failed, after ngspice reported a NaN in a device model's temperature limiting function. The bench runs that deck once, without the retries of its transient decks. In a development run of the kept deck of sample 1, the deck's gmin of 1e-10 lowered to 1e-11 converged at all three points, but the same change left sample 5 failing, so the bench was not changed. The sign-off corners ran the admittance deck without a failure in the CI runs. Logs: ``build/crossings/slow_cold/spur/spec/spur/slow_temp_-40.0_sample_1/admittance/admittance.log`` and the same under ``sample_5``.

Divider thin-oxide stress
   From the divider runs, extracted ring. The largest voltage on a thin-oxide device of the CML divider is 1.2962 V at fast_wcs_passives, 1.2597 V at fast_hot_low and 1.2562 V at slow_bcs_passives, against 1.2988 V at fast in the CI run and the row's 1.32 V.

Regulator headroom
   From the regulator runs, on the schematic. The follower's gate headroom is lowest at slow_bcs_passives (0.4157 V) and slow_cold (0.4164 V), against 0.4500 V at slow in the CI run and the row's 0.3 V.

Ring sweep at fast_hot_low
   From the ring sweep runs, extracted ring. Every row holds, with margins near the CI run's. The lowest output reaches down only to 1077.6 MHz at fast_hot_low, against the row's 1152 MHz and 1037.2 MHz at fast in the CI run, and the drift headroom (lock_over_temperature) is smallest there, 3.93 % against 4.2 % at slow.
