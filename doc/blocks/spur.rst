Reference spur
==============

The reference spur has two paths into the ring. The detector and pump leave a ripple on vctrl once per reference cycle, and the regulator's refresh pulse, half a period after the detector's active edge, leaves a ripple on the 1.8 V rail. Both are periodic at 48 MHz, so each harmonic k of the reference frequency-modulates the ring, and the sideband at k × 48 MHz from the carrier is

    20 log10(|Kv V_k + K_rail R_k| / (2 k × 48 MHz)) dBc,

where V_k and R_k are the complex amplitudes of the vctrl and rail ripple on one time base, Kv is the ring's local gain at the point and K_rail is the ring's response to its rail at that harmonic. The figure ``spur.reference_spur_dbc`` is the worst over harmonics 1 to 5 and over V_lo, V_mid and V_hi, against the specification's -35 dBc.

Running the bench
-----------------

You run it from the repository root with ``signoff sim signoff/pll.toml spur --corner tt --samples 0`` (``--samples 8`` at tt adds the mismatch row). The measurement functions are in ``benches/pllbench/spur.py`` and are tested with ``python3 -m pytest tests/test_spur_measures.py -q``. One run is four decks. The probe and the ring deck run one after the other, and the admittance and the three lock decks then run side by side:

- Probe. Bias cell, regulator, V-to-I and the extracted ring with div4 and both converters as loads, vctrl at V_mid through the filter's C2, band 8 and then band 24, each read over 2.5 ns, because band 24 runs at about 0.93 GHz at the cold crossings. The band law through them (1/f linear in the code) picks the band nearest 1.536 GHz, as the controller's search would.
- Ring. The same deck in the picked band with vctrl at V_lo, V_mid and V_hi (5 ns settling and a 1.5 ns window each), then a 50 mV step on the rail that the regulator feeds, in series with its output, recorded for 4 ns. Kv at each point is the slope of the parabola through the three frequencies. K_rail at each harmonic is the sum of the step response's increments, cycle by cycle, each delayed by its time. The bias cell does not see the step, so K_rail is the ring and V-to-I alone. The trim code follows from the gain of the picked band as the controller computes it.
- Admittance. An AC run of vctrl at each point with the filter, the V-to-I and the idle pump on it.
- Lock, one deck for each point. Bias cell, regulator, detector and pump on transistors at the trim code, the regulator refreshed from the reference and its rail loaded with the V-to-I and the settling run's 280 Ohm rppd in place of the ring and dividers. vctrl is held at the point by a source, so the source takes the current of every block on vctrl (the pump and the V-to-I's coupling from the rail), and V_k is that current over the admittance. Reference and divider come through kit buffers. A warm-up cycle is followed by one cycle with the divider at 0 ps and one at 100 ps late. The net charge of a cycle is linear in the offset, so the line through the two cycles at each harmonic, taken where the mean current is zero, is the lock. The offset found there is printed as ``balance_offset_*_ps``. R_k comes from two cycles of the rail after the regulator leaves its fast mode.

Gear integration is used in the lock decks, because trap rings in the current of a source that holds a node, and the ringing moved the charge of a cycle by about 1 fC. Their step limit is 250 ps, because a 500 ps step across the end of the refresh pulse once took a transistor model of the regulator to NaN. The probe, ring and lock decks hold the shared driver nets at their levels through the operating point (``.ic``), because gmin stepping otherwise pulls them through the regulator's logic thresholds and can stall (design log, section Operating points that stalled in gmin stepping). The rail figures still hold the hold capacitor's recovery from the release of ``fast`` (about 1.6 mV, which the refresh takes some microseconds to remove), so R_k is on the high side.

Results
-------

.. list-table:: Reference spur (bench spur in the CI run of 5a0e865; ring extracted, other blocks schematic with estimated wires)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - reference_spur_dbc
     - -66.44
     - -64.29
     - -68.45
     - at most -35
   * - reference_spur_vctrl_dbc (vctrl path alone)
     - -66.65
     - -64.43
     - -68.72
     -
   * - reference_spur_rail_dbc (rail path alone)
     - -91.82
     - -97.94
     - -88.03
     -
   * - band, trim_code
     - 10, 18
     - 5, 22
     - 17, 14
     -
   * - kv_lo, kv_mid, kv_hi (MHz/V)
     - 520.3, 544.6, 568.8
     - 424.4, 446.9, 469.3
     - 663.3, 707.9, 752.4
     -
   * - vctrl_ripple_lo, _mid, _hi at 48 MHz (uV)
     - 85.812, 44.827, 8.823
     - 135.867, 88.087, 35.264
     - 53.031, 21.816, 5.264
     -
   * - rail_ripple at 48 MHz, lo (uV)
     - 24.580
     - 20.560
     - 25.026
     -
   * - rail_gain_48mhz (MHz/V, magnitude)
     - 99.4
     - 59.2
     - 152.3
     -
   * - balance_offset_lo, _mid, _hi (ps)
     - -53.1, 3.3, -29.5
     - -35.9, 2.7, 4.8
     - -44.2, 7.4, -52.5
     -
   * - cpu_s
     - 92
     - 101
     - 123
     - 120 (plan)

The worst sideband is at 48 MHz and V_lo at every corner, and the vctrl path sets it. The rail path is 19 to 34 dB lower, so even in phase it would raise the total by under 0.9 dB. The balance offset at V_mid (2.7 to 7.4 ps) is near the pump balance of 5.2 ps that the loop bench's pulse deck finds at tt in the same run.

With mismatch (eight fixed-seed samples at tt, the row reference_spur_mismatch in the same CI run) the figure runs from -68.17 to -65.53 dBc, the worst in sample 4, where the vctrl path alone gives -65.75 dBc and the rail path -91.53 dBc. The samples took 82 to 100 CPU s.

Limits of the method
--------------------

- The rail's step response is taken to hold its value after a 4 ns record, which leaves out part of the V-to-I's V_mid tap (about 6 ns). With the rail path 25 dB or more under the vctrl path, this does not move the figure.
- Kv is the ring's static gain. The V-to-I's response to vctrl above 48 MHz is not checked.
- The ring is a resistor on the rail in the lock decks, so the rail ripple does not include the ring's own current.
- The run costs 92 to 123 CPU s (CI run of 5a0e865), over the 60 s aimed at and, at fast, just over the plan's 2 minutes. Most of it is the probe and ring decks and the three lock decks.
