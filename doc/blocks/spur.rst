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

.. list-table:: Reference spur (bench spur, ``signoff sim`` with ``--samples 0``; ring extracted, other blocks schematic with estimated wires)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - reference_spur_dbc
     - -63.84
     - -62.64
     - -64.14
     - at most -35
   * - reference_spur_vctrl_dbc (vctrl path alone)
     - -64.02
     - -62.74
     - -64.35
     -
   * - reference_spur_rail_dbc (rail path alone)
     - -93.38
     - -99.55
     - -88.05
     -
   * - band, trim_code
     - 10, 18
     - 5, 22
     - 17, 14
     -
   * - kv_lo, kv_mid, kv_hi (MHz/V)
     - 521, 544, 568
     - 423, 447, 471
     - 667, 708, 749
     -
   * - vctrl_ripple_lo, _mid, _hi at 48 MHz (uV)
     - 116.0, 58.6, 6.2
     - 165.5, 110.7, 38.9
     - 87.2, 31.2, 4.8
     -
   * - rail_ripple at 48 MHz, lo (uV)
     - 23.3
     - 19.8
     - 25.6
     -
   * - rail_gain_48mhz (MHz/V, magnitude)
     - 88.2
     - 51.0
     - 146.4
     -
   * - balance_offset_lo, _mid, _hi (ps)
     - -65.7, 17.3, -5.4
     - -32.3, 16.1, 41.8
     - -69.6, 14.8, -32.6
     -
   * - cpu_s
     - 112
     - 104
     - 174
     - 120 (plan)

The worst sideband is at 48 MHz and V_lo at every corner, and the vctrl path sets it. The rail path is 25 to 37 dB lower, so its phase moves the total by under 0.5 dB. The balance offset at V_mid (15 to 17 ps) agrees with the pump balance of 14.7 ps that the loop bench's pulse deck finds at tt.

With mismatch (``signoff sim signoff/pll.toml spur --corner tt --samples 8``, eight fixed-seed samples at tt) the figure runs from -66.71 to -60.55 dBc, the worst in sample 4, where the vctrl path alone gives -60.65 dBc and the rail path -93.76 dBc. The samples took 92 to 183 CPU s.

Limits of the method
--------------------

- The rail's step response is taken to hold its value after a 4 ns record, which leaves out part of the V-to-I's V_mid tap (about 6 ns). With the rail path 25 dB or more under the vctrl path, this does not move the figure.
- Kv is the ring's static gain. The V-to-I's response to vctrl above 48 MHz is not checked.
- The ring is a resistor on the rail in the lock decks, so the rail ripple does not include the ring's own current.
- The run costs 104 to 174 CPU s, over the 60 s aimed at and, at fast, over the plan's 2 minutes. Most of it is the probe and ring decks (about 55 s at tt) and the three lock decks (about 20 s each).
