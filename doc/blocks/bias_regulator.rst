Bias cell and ring-rail regulator
=================================

``pll_bias`` makes every bias current of the PLL and the gate setpoint of the rail regulator from one ΔVbe core on the 3.3 V supply. ``pll_reg`` turns that setpoint into the 1.8 V ring rail with an sg13_hv nMOS source follower. The follower's gate is held on a cap_cmim and refreshed from the bias cell for about 3 ns once per reference cycle, on the reference's falling edge, so between pulses the gate is isolated from the bias cell and its supply.

Bias cell
---------

The core is a pair of npn13G2 at 1:8 emitter area with a 5.6 kOhm rppd under the large device and an hv pMOS mirror above, 10 µA per branch at 27 °C. An hv nMOS diode sits between the mirror and the diode-connected unit transistor. A matching hv nMOS cascodes the large transistor from the same gate, so both collectors sit at one Vbe. The collector-emitter voltage of both npn13G2 is about 0.73 V at 27 °C, well under the 1.6 V model limit.

A third hv nMOS of the same size takes its gate from the cascode line and runs at the same current density as the diode. Its source therefore sits at the Vbe of the unit transistor, and a 72 kOhm rppd there draws a CTAT current of about 10 µA into a second pMOS mirror. Every output is a sum of the two mirrors.

.. list-table:: Output currents, sized at 27 °C
   :header-rows: 1

   * - Output
     - PTAT share
     - CTAT share
     - Use
   * - iref_pump
     - 1.7 µA
     - 8.3 µA
     - Icp·R1 flat over temperature
   * - iref_ring
     - 50 µA
     -
     - ring tails through the V-to-I
   * - iref_div
     - 4.35 µA
     - 20.65 µA
     - CML divider tails, swing flat over temperature
   * - iref_conv, iref_outconv
     - 25 µA each
     -
     - input followers of the two converters
   * - setpoint
     - 29 µA
     - 133 µA
     - vgate_ref
   * - iref_ok
     - 2.9 µA
     - 13.3 µA
     - ``rail_ok`` threshold in ``pll_reg``

In this model the Vbe of the core changes by only about −0.55 mV/K, because the core current is PTAT. The CTAT current then falls by about 750 ppm/K while the PTAT current rises by 3300 ppm/K, so a flat sum needs a CTAT share of about 82 %, not the 58 % that the textbook slope of −1.8 mV/K would suggest. Both currents are set by rppd, as is R1 of the loop filter, so Icp·R1 follows the sum of a ΔVbe and a Vbe and is free of the sheet resistance.

``iref_div`` uses the pump's ratio for the same reason. The divider latches have rppd loads, so their swing follows this current times rppd and holds over temperature and process. At 27 °C and tt it is unchanged.

``iref_ring`` stays PTAT, although the ring's swing then falls by about a third from 85 °C to −40 °C at every corner, to about 0.31 V at the fast corner. The ring runs faster with more tail current, and the PTAT rise offsets the ring's own slowing when hot. A ring tail in the pump's ratio held the product of ``iref_ring`` and a ring load resistor within 3 % from −40 to 85 °C at tt, slow and fast (DC sweep of the bias cell alone), but band 14 at the slow corner then drifted by 4.6 % at V_mid from 85 °C to −40 °C, against 1.0 % with the PTAT tail. That would use up the drift headroom of nearest-band selection. The small swing at −40 °C is met by the sensitivity of ``pll_div4`` instead (design review DR-12, and Divide-by-4 in the note on the CML divider and converters).

The mirror that makes ``iref_ring`` takes its gate from ``pg`` through a 1 MOhm rhigh resistor,
with 2 pF of cap_cmim from its gate to ``vdd33``. The core's noise on ``pg`` reaches all four ring
tails in phase, and before this filter it was about a fifth of the random jitter estimate (the
core's R1, MP2, Q1 and Q2 first among it). The pole at about 66 kHz lies far below the loop
bandwidth, where the loop rejects what the resistor adds. The capacitor sits on ``vdd33`` so that
supply ripple moves the gate with the mirror's source, as ``pg`` itself does. An hv pMOS bypass
across the resistor holds the gate on ``pg`` while a timer runs out after enable: a 1.5 µA pull-up
charges 1 pF, and the bypass opens as the timer passes about 1.5 V, about 1 µs after enable, long
after the core has settled. Disabling empties the timer. The filter's 2 pF is small because ``pg``
charges it through the bypass at start. With 10 pF the core took 963 ns to settle at tt against
159 ns without a filter, and with 2 pF it takes 456 ns.

The rail setpoint is made by the same zero-TC sum. It flows through a replica follower into an 11 kOhm rppd. The replica is an sg13_hv nMOS of two 10 µm fingers in its own isolbox with its body on its source, at the follower's 8.1 µA/µm. Its source sits at about 1.78 V and its gate, which is ``vgate_ref``, at the setpoint plus the follower's Vgs. The replica lives in ``pll_bias`` because the setpoint current is there. A 2 pF cap_cmim on ``vgate_ref`` supplies the charge of each refresh pulse. The setpoint current is 162 µA so that the output resistance of ``vgate_ref`` is about 11 kOhm. The first cut ran at 50 µA, and ``vgate_ref`` then took over 1 µs to recharge the hold capacitor at start-up.

``en`` is level-shifted inside the cell by an hv nMOS against a 1.5 µA hv pMOS pull-up, because the cell has no 1.2 V supply. With ``en`` low both mirrors are switched off and ``vgate_ref`` is pulled to vss. A start-up device pulls the mirror gate down while a 5 µA copy of the core current is weaker than a 1.5 µA pull-up, so the core cannot stay at zero current. It releases once the core has reached about a third of its current.

Regulator
---------

The follower is an sg13_hv nMOS, 800 µm wide in 80 fingers at 0.45 µm, in an isolbox whose p-well is tied to ``vrail``. With its body on its source the threshold does not rise with the 1.8 V source voltage (design review DR-2). It carries 6.5 mA at about 0.84 V of Vgs at 27 °C. The gate is held on a 4 pF cap_cmim and the rail is decoupled by 20 pF of cap_cmim.

The refresh path is an hv pMOS switch from ``vgate_ref`` and a 20 kOhm rppd in series to the hold node. A pMOS is used because an nMOS switch could not pass 2.65 V from a 3.3 V gate. The switch gate is driven from a cross-coupled hv level shifter and two hv inverters. The one-shot is a 50 kOhm rppd and a 74 fF cap_cmim delay with a NOR of the reference. It gives a pulse of 3.07 ns at 27 °C, starting on the falling edge of ``ref``. A gate-delay chain of kit cells gave the same pulse but doubled the simulation time of every bench that holds the regulator.

The switch puts about 0.3 mV of charge injection on the hold node at every turn-off, and the refresh corrects only about 3 % of an error per cycle. Without correction the hold settled about 10 mV above ``vgate_ref``. A 0.36 µm hv pMOS dummy with source and drain on the switch side of the resistor is driven by an inverter from the switch gate, so it closes just after the switch opens and takes back the injected charge. With it the residual error is under 1 mV and still falling at the end of the bench.

While ``fast`` is high the switch stays closed and a 4 µm hv pMOS bypasses the 20 kOhm resistor, because the refresh time constant through the resistor is about 1 µs. The bypass has its own level shifter. With ``en`` low the switch opens and an hv nMOS discharges the hold node.

rail_ok
~~~~~~~

``rail_ok`` compares ``vrail`` with a threshold of its own, made from the bias cell's setpoint current and not from ``vgate_ref``. ``pll_bias`` sources ``iref_ok``, a tenth of the setpoint current, from two more hv pMOS on ``pg`` and ``pc`` in the setpoint's PTAT to CTAT ratio. In ``pll_reg`` it flows into a 104 kOhm rppd. The threshold is 1.716 V at tt, 0.967 of the settled rail, and 0.976 at slow and 0.960 at fast (hand-run deck of the regulator bench's cells with ``fast`` held high). It follows the setpoint over temperature and the rppd corner as the setpoint does, and it needs only about 2 V of vdd33, while ``vgate_ref`` needs about 2.9 V. Between those supplies the rail lies well below the threshold. The first design tapped 0.9 of a small replica on ``vgate_ref``, which fell with vdd33 together with the rail (design review DR-30).

The comparator is an hv nMOS pair with an hv pMOS mirror, whose output ``cmo`` is high while the rail is above the threshold. An hv inverter on 3.3 V follows it. The 1.2 V side reads the node ``ok33`` through an hv inverter on ``vdd``, and a kit NOR gate forces ``rail_ok`` low while ``en`` is low.

Three things keep ``rail_ok`` low while the rail is not in regulation:

- Without ``iref_ok`` the threshold falls to 0 V. A second hv inverter, an nMOS on the threshold against a 3 µA pull-up, raises ``no_threshold`` below about 0.8 V of threshold (DC sweep, 0.795 to 0.805 V over the corners). It pulls ``ok33`` low through a NOR gate within nanoseconds and empties the delay capacitor. This covers ``bias_en`` low and a vdd33 too low to run the core.
- ``ok33`` is high only while that NOR gate drives it high. While vdd33 is too low to bias the comparator, ``no_threshold`` sits at vdd33 and holds ``ok33`` at 0 V, and below an hv threshold of vdd33 nothing can drive it up. This matters because the 1.2 V inverter switches at 0.59 to 0.60 V of input (DC sweep at the three corners), which a starved 3.3 V gate can reach.
- The rail must stay above the threshold for about 0.5 µs at tt (0.3 µs at fast, 0.8 µs at slow) before ``rail_ok`` rises. A 1.5 µA pMOS charges 0.5 pF, and any moment below the threshold empties it, so ``rail_ok`` falls at once. After a ``bias_en`` restart the threshold ramps with the core while the held rail sits above it. With the capacitor cut to 6 fF, the power-up bench's bias pulse run raised ``rail_ok`` 113 ns after ``bias_en`` came back with the rail at 0.907 of its settled value at tt, and 83 ns after with the rail at 0.918 at fast. The threshold takes about 270 ns at tt, 390 ns at slow and 180 ns at fast to climb from half to 98 % of its value after enable (hand-run start deck with ``fast`` high), so the delay allows about twice that.

The delay makes ``rail_ok`` come later at start-up, about 1.0 µs after ``en`` at tt against 0.3 µs before (regulator bench). The figures of the power-up bench are in the section Power-up bench.

.. list-table:: pll_reg ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd33, vdd, vss
     - supply
     - 3.3 V, 1.2 V, ground
   * - ref
     - input
     - 48 MHz reference, 1.2 V CMOS, one refresh pulse on each falling edge
   * - en
     - input
     - high enables the regulator, low opens the switch and discharges the gate
   * - fast
     - input
     - high keeps the switch and its bypass closed through start-up
   * - vgate_ref
     - input
     - gate setpoint from ``pll_bias``
   * - iref_ok
     - input
     - ``rail_ok`` threshold current from ``pll_bias``, about 16.5 µA into the threshold's rppd
   * - vrail
     - output
     - 1.8 V ring rail, about 19 Ohm open-loop output resistance at 6.5 mA
   * - rail_ok
     - output
     - 1.2 V CMOS, high when ``vrail`` has been above the threshold, 0.96 to 0.98 of the settled rail, for about 0.5 µs, ``iref_ok`` is present and ``en`` is high

.. list-table:: pll_bias ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd33, vss
     - supply
     - 3.3 V, ground
   * - en
     - input
     - 1.2 V CMOS, high enables the cell
   * - iref_pump, iref_ring, iref_div, iref_conv, iref_outconv
     - output
     - currents sourced from hv pMOS mirrors into diode-connected lv nMOS loads (table above)
   * - vgate_ref
     - output
     - gate setpoint, 2.64 V at 27 °C, about 11 kOhm with 2 pF
   * - iref_ok
     - output
     - a tenth of the setpoint current, sourced from hv pMOS mirrors into the ``rail_ok`` threshold of ``pll_reg``

Using the blocks
----------------

You start the rail by raising ``en`` with ``fast`` high. The bias core runs within about 20 ns, ``vgate_ref`` and the rail settle to within about 1 mV some 700 ns after ``en``, and ``rail_ok`` rises about 1.0 µs after ``en`` (0.67 µs at fast, 1.45 µs at slow). You then take ``fast`` low and the refresh pulses take over. If ``fast`` falls earlier, the hold keeps the setpoint that it had reached, and the refresh closes the rest with a time constant of about 1.3 µs.

The rail moves by about 19 mV for each milliampere of load change, because the replica sets the gate for 6.5 mA. Over 4 to 9 mA the rail runs from 1.86 to 1.76 V (follower alone with its gate held at 2.642 V, tt, 27 °C).

When the reference stays away, no pulses come and the hold gate drifts by leakage alone. The regulator bench measures that drift over about 300 ns after the last pulse. At tt it is −2.2·10⁻⁶ mV/µs and at the slow corner (85 °C) 3.7·10⁻⁵ mV/µs, both at the resolution of the run. The models show almost no junction leakage at 27 °C, so this figure is not a limit on real silicon. The controller must close the switch through ``fast`` after about 10 µs without a reference edge. That timeout is set by the controller's own reference detection, not by this drift.

Results
-------

Figures from the regulator bench, schematic with estimated wires. The bench feeds ``ref``, ``en`` and ``fast`` through sg13g2_buf_2, ramps both supplies in 5 ns, raises ``en`` at 20 ns, and takes ``fast`` low at 900 ns. The rail is loaded by a 220 Ohm rppd that stands for the ring and divider (8.2 mA at 1.8 V), and ``rail_ok`` drives an sg13g2_inv_1. The bias currents flow into diode-connected lv nMOS loads of the consumers' sizes. Rail, gate and currents are averaged over ten reference cycles from 1.0 µs.

.. list-table:: Regulator bench
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow at −40 °C
     - fast at 85 °C, 3.135 V
   * - gate_headroom_v (at least 0.3)
     - 0.659
     - 0.458
     - 0.865
     - 0.418
     - 0.575
   * - rail_error_pct (at most 5)
     - 1.39
     - 2.37
     - 0.54
     - 1.46
     - 2.13
   * - rail_v
     - 1.775
     - 1.757
     - 1.790
     - 1.774
     - 1.762
   * - vgate_v
     - 2.641
     - 2.677
     - 2.600
     - 2.717
     - 2.560
   * - refresh_pulses over 10 cycles
     - 10
     - 10
     - 10
     - 10
     - 10
   * - refresh_width_ns
     - 2.94
     - 3.53
     - 2.48
     - 3.99
     - 2.47
   * - refresh_droop_mv
     - 0.0004
     - 0.0010
     - −0.0004
     - 0.0002
     - −0.0007
   * - rail_ref_tone_mv (48 MHz amplitude)
     - 0.019
     - 0.059
     - 0.020
     - 0.024
     - 0.042
   * - rail_ok_ns
     - 999
     - 1445
     - 670
     - 1061
     - 989
   * - i_load_ma
     - 8.00
     - 7.14
     - 9.03
     - 7.34
     - 8.72
   * - i_vdd33_ma, with the load
     - 8.40
     - 7.51
     - 9.43
     - 7.68
     - 9.18
   * - iref_pump_ua
     - 9.88
     - 8.91
     - 11.09
     - 9.10
     - 10.84
   * - iref_ring_ua
     - 49.9
     - 53.9
     - 43.0
     - 34.9
     - 66.2
   * - iref_div_ua
     - 25.1
     - 22.6
     - 28.2
     - 23.2
     - 27.5
   * - iref_conv_ua, iref_outconv_ua
     - 25.0
     - 27.0
     - 21.6
     - 17.7
     - 33.1

The last two columns are single runs outside the signoff corners (``--at temp=-40`` and ``--at temp=85 --at vdd33=3.135``). The load is a resistor, so its current follows the rppd corner. Each run takes 21 to 27 s of CPU time. The table comes from ``signoff sim`` runs of the regulator bench at each column, made after ``rail_ok`` got its own threshold (section rail_ok). Against runs of the same bench before that change, at tt, slow and fast, ``rail_ok_ns`` rose from 304, 397 and 231 ns, while ``rail_error_pct`` moved by at most 0.02 and ``i_vdd33_ma`` by at most 0.01 mA.

The pump current moves with the rppd sheet resistance at slow and fast, while iref_pump times the rppd sheet resistance stays within 2 %. A DC sweep of ``pll_bias`` alone at tt gave iref_pump times an rppd resistor constant within ±0.1 % from −40 to 85 °C, and the setpoint source between 1.784 and 1.789 V.

A hand-run copy of the regulator bench deck at tt, with 30 mV amplitude of 10 MHz added to vdd33 from 1.0 µs, gave 1.9 mV amplitude on ``vrail``, 1.4 mV on the hold node and 4.0 mV on ``vgate_ref`` (schematic with estimated wires). The ripple reaches the hold both through the follower's Cgd and through the refresh pulses from ``vgate_ref``. The supply bench below measures the same ripple under the real ring and its loads.

The bias cell and the regulator draw about 0.39 mA from the 3.3 V supply besides the rail load, including the five bias currents and ``iref_ok`` (tt). That is 1.3 mW, against the 0.8 mW of the power budget, mostly because of the 162 µA setpoint current.

Power-up bench
--------------

The ``powerup`` bench (``benches/powerup.py``) holds ``pll_bias`` and ``pll_reg`` with the regulator bench's drivers and loads: ``en`` of each cell, ``fast`` and ``ref`` through sg13g2_buf_2, the 220 Ohm rppd on the rail and an sg13g2_inv_1 on ``rail_ok``. Run it with::

    signoff sim signoff/pll.toml powerup --corner tt

It makes three runs at each corner:

.. list-table:: Runs of the power-up bench
   :header-rows: 1

   * - Run
     - Conditions
   * - ``ramp``
     - vdd33 ramped from 0 to the corner's value over 50 µs with vdd up and both enables and ``fast`` high from the start, then held to 54 µs
   * - ``bias``
     - the locked state (``fast`` low, ``ref`` at 48 MHz), a 100 ns low pulse on the bias cell's ``en`` at 200 ns, then held to 5 µs
   * - ``reg``
     - the same with the pulse on the regulator's ``en``

The two pulse runs start from the operating point with the hold at the ``vgate_ref`` that the ramp settles to (``.ic``), as the supply bench does. Each figure is the lowest ratio of the rail to its settled value over every instant at which ``rail_ok`` is high, from the start of the ramp or from the pulse on, including the instants before ``rail_ok`` falls. The settled value is the rail's mean over the last 200 ns, and the run fails if it moved by more than 0.3 % since the same window 1 µs earlier. A run also fails when ``rail_ok`` never rises in it (after the pulse in the pulse runs), or when ``rail_ok`` is low as the pulse starts.

The runs use Gear integration at 0.5 ns steps at most. With trap the rail's recovery after a pulse moved by up to 40 mV between steps of 0.1 and 0.5 ns, and two of four reg runs at tt stopped on a time step too small. At 0.5 ns Gear stays within 8 mV of trap at 0.05 ns 700 ns into the recovery.

.. list-table:: Power-up bench
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow at −40 °C
     - fast at 85 °C, 3.135 V
   * - ``ramp_rail_ratio_min`` (at least 0.95)
     - 0.969
     - 0.983
     - 0.956
     - 0.974
     - 0.973
   * - ``bias_restart_rail_ratio_min`` (at least 0.95)
     - 0.981
     - 0.988
     - 0.972
     - 0.984
     - 0.985
   * - ``reg_restart_rail_ratio_min`` (at least 0.95)
     - 0.981
     - 0.990
     - 0.972
     - 0.983
     - 0.985
   * - ``ramp_rail_ok_vdd33_v``
     - 2.889
     - 2.993
     - 2.790
     - 2.928
     - 2.857
   * - ``bias_restart_rail_ok_ns``, ``reg_restart_rail_ok_ns``, from the pulse's end
     - 1689, 1706
     - 1736, 1751
     - 1055, 1774
     - 1786, 1472
     - 1722, 2002
   * - ``bias_restart_bypass_after_kick_ns``
     - 835
     - −12
     - 620
     - 658
     - 655
   * - ``ramp_bypass_after_kick_ns``
     - −7661
     - −6174
     - −9600
     - −10967
     - −5110
   * - ``cpu_s``
     - 198
     - 239
     - 266
     - 165
     - 214

Run: ``signoff sim`` of the bench at each column, schematics with estimated wires, no retries. The rows are ``rail_ok_supply_ramp``, ``rail_ok_bias_restart`` and ``rail_ok_reg_restart``.

The ramp figure is the rail at the moment ``rail_ok`` rises, so it carries the threshold's spread over the corners, and fast has the least margin. There the threshold is also about 0.7 % below its settled value while vdd33 is at 2.8 V, because the copy mirror's output current still rises with vdd33. In the pulse runs ``rail_ok`` falls 63 to 113 ns after ``bias_en`` (fast, slow), once the bias cell has switched its mirrors off, while the refresh pulses have taken only 12 to 26 mV off the rail. With the regulator's ``en`` it falls within 0.3 ns. It rises again once the rail has recovered above the threshold, which takes 1 to 2 µs because the refresh closes only about a thirtieth of the error each cycle.

The bypass figures give the time from the end of the core's start-up kick (the start-up device's gate falling through its threshold for the last time) to the opening of the ring reference's bypass (its gate coming within a threshold of its source for the last time), with the devices' thresholds at each time point. In the ramp the bypass stops conducting at about 0.8 V of vdd33, long before the kick's last pulse, because the timer follows vdd33 through its pull-up while the kick is too weak to hold it. At slow after the 100 ns ``bias_en`` pulse the timer is emptied only to about 2.1 V, because ``enb33`` rises slowly through its 1.5 µA pull-up, and the short kick takes it only to about 1.2 V. The bypass then stays open, and the ring mirror's gate settles through 1 MOhm and 2 pF alone. The filter and timer are unchanged by the ``rail_ok`` work.

The bench's measurements are in ``benches/powerup.py`` and their tests in ``tests/test_powerup_measures.py``. The pulse runs carry about 25,000 time points each, about 100 a reference cycle, and they make up nearly all of the CPU time. Their length is set by the refresh's recovery, about 5 µs to settle within the tolerance at every corner. The CPU times above were taken while other jobs shared the machine, and they vary by up to a third between runs of the same deck.

Supply ripple
-------------

Ripple on the 3.3 V supply reaches the ring by two paths. The follower passes a small share of it to the rail through its drain conductance and through its Cgd onto the hold node. ``pll_bias`` passes some of it to the ring's tail currents, because ``iref_ring`` comes from an hv pMOS mirror on vdd33. With 30 mV of 10 MHz on vdd33 the rail moves by 1.5 to 1.8 mV and the ring's period by 0.16 to 0.20 ps (amplitudes of sines fitted over the ripple run). The frequency ripple leads the rail ripple by 56° to 109°, while the rail alone would move the frequency in antiphase (see below). The path through the bias currents is therefore of similar size, and the two partly cancel.

An earlier version of the bench's tt floor deck, run by hand at a 15 ps step with a clean supply and a 0.1 mA, 10 MHz sine current drawn from the rail, gave 2.5 mV on the rail and a slope of −109 MHz/V (correlation −0.86). That is the ring's own rail sensitivity. The V-to-I converter's V_mid divider alone, which moves 0.32 of the rail against ``vctrl`` at a band gain of about 430 MHz/V, would give −138 MHz/V.

The ``supply`` bench (``benches/supply.py``) holds ``pll_bias``, ``pll_reg``, ``pll_vtoi`` and ``pll_ring`` with the ring bench's loads. vdd33 comes from a sine source through an rppd of about 2 Ohm, which stands for the supply's source impedance, since the IP has no decoupling of its own on vdd33. The regulator is enabled and refreshed from a 48 MHz reference through kit buffers, as in the regulator bench. ``vctrl`` is held at V_mid (0.575 V) through 180 Ohm and the filter's C2, because the loop's bandwidth of about 2 MHz is far below the ripple. ``pll_ring`` is probed only at its ports (``o3p``, ``o3n`` and ``vrail``), so the bench runs unchanged on the extracted ring. Run it with::

    signoff sim signoff/pll.toml supply --corner tt

The bench holds the band that nearest-band selection picks for 1.152 GHz at V_mid. The lowest output has the longest period, so the same share of frequency ripple moves its period most. A copy of the bench aimed at 1.536 GHz instead (band 10 at tt, band 17 at fast) gave 0.316 ps at tt and 0.388 ps at fast, against 0.422 ps and 0.534 ps at 1.152 GHz.

.. list-table:: Decks of the supply bench
   :header-rows: 1

   * - Deck
     - Conditions
     - Step
   * - ``probe``
     - bands 16 and 31 at V_mid for 11 ns, with ``fast`` high
     - 50 a cycle at 2.2 GHz
   * - ``settle``
     - the picked band for 30 ns without ripple
     - 50 a cycle at the probe's estimate plus 10 %
   * - ``ripple``, ``floor``
     - one ripple period from the settled state, with and without ripple, side by side
     - 200 a cycle at the settled frequency plus 1 %

The probe gives the band, with the period taken as linear in the band code through the two bands, and the setpoint on ``vgate_ref``. The settling run keeps ``fast`` low from the start and begins with the hold node at that setpoint (``.ic``), because releasing ``fast`` kicks the hold by about 1.6 mV and the refresh takes microseconds to remove it. After 30 ns the ring's temperature and the V-to-I converter's reference have settled, and ``wrnodev`` writes every node. Both jitter runs start from that state. The ripple, 30 mV in amplitude (60 mV peak to peak), starts with the run, and the reference goes on where the settling run left it. The window runs from 1 to 101 ns.

Each deck saves only the vectors that its measures and data files read. ``wrnodev`` still writes every node, because it takes them from the circuit's state and not from the saved vectors. Saving changes no result: the data files of a tt run with and without the save lines were identical to the byte.

Note that the rail still drifts over the window, by about 0.3 mV without ripple and 0.6 mV with it. Without ripple the drift is the hold settling toward the refresh's own equilibrium, which takes microseconds. The period drifts with the rail, by 0.06 to 0.1 ps without ripple and about 0.2 ps with it. The drift stays in both figures, so the figures are conservative.

The period is taken between rising zero crossings of ``o3p - o3n`` for every cycle whose two edges lie in the window, and the figure is the longest period less the shortest. The floor is the same figure from the run without ripple. It holds the numerical error of the runs, the refresh pulses and the drift. The rail sensitivity is the least-squares slope of each cycle's frequency against the rail's mean over that cycle in the ripple run, printed with its correlation. Because the frequency ripple is far from in phase with the rail, this slope is small and changes sign between corners. It is not the ring's own rail sensitivity, and a spur estimate must not use it.

The bench fails without a figure when a deck fails, a measure finds nothing, the ring's cycles leave part of the window empty, a cycle runs faster than its step allows, a jitter run starts more than 1 mV away from the rail that the settling run left, or the rail moves by less than 0.1 mV over the ripple run. The measurements are in ``benches/pllbench/supply.py`` and their tests in ``tests/test_supply_measures.py``.

.. list-table:: Figures of the supply bench
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``period_jitter_pp_ps``
     - longest less shortest ring period over one ripple period, with ripple
     - supply_ripple_jitter
   * - ``period_jitter_floor_pp_ps``
     - the same without ripple
     -
   * - ``rail_sensitivity_mhz_per_v``, ``rail_correlation``
     - slope of the cycle frequency against the cycle's mean rail, and their correlation, with ripple
     -
   * - ``band``, ``vctrl_v``, ``f_ring_mhz``
     - operating point and the ring's mean frequency with ripple
     -
   * - ``vdd33_ripple_mv``, ``rail_ripple_mv``, ``rail_floor_mv``
     - half the peak-to-peak of vdd33 and of the rail with ripple, and of the rail without
     -
   * - ``rail_v``
     - mean rail with ripple
     -
   * - ``retries``, ``cpu_s``
     - runs tried again after a time step too small, CPU seconds of the bench
     -

Run: the supply bench in the CI run of the commit named in the README (fbeca60), on the extracted ring with the other blocks as schematics with estimated wires. Figures from the schematic ring, before the ring was drawn, are in parentheses where they differ.

.. list-table:: Supply bench at each corner
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - ``period_jitter_pp_ps``
     - 0.432 (0.422)
     - 0.411 (0.391)
     - 0.541 (0.534)
     - at most 1.5
   * - ``period_jitter_floor_pp_ps``
     - 0.085 (0.091)
     - 0.109 (0.112)
     - 0.078 (0.077)
     -
   * - ``rail_sensitivity_mhz_per_v``
     - −20.3 (−30.4)
     - 25.3 (13.9)
     - −84.4 (−92.8)
     -
   * - ``rail_correlation``
     - −0.161
     - 0.195
     - −0.532
     -
   * - ``band``, ``f_ring_mhz``
     - 21, 1160.3
     - 14, 1160.1
     - 31, 1156.2
     -
   * - ``vdd33_ripple_mv``
     - 30.16
     - 30.18
     - 30.16
     -
   * - ``rail_ripple_mv``, ``rail_floor_mv``
     - 1.927, 0.288
     - 1.768, 0.288
     - 2.077, 0.246
     -
   * - ``rail_v``
     - 1.822
     - 1.800
     - 1.848
     -
   * - ``retries``
     - 0
     - 0
     - 1
     -
   * - ``cpu_s``
     - 584
     - 579
     - 647
     - 480 planned

The row is met at every corner on the extracted ring, and the worst figure (fast) is about a third of the limit. The bench is over the plan's 8 CPU minutes at every corner in CI, where it shares the machine with every other bench. Three earlier hand runs on the schematic ring at each corner, one at a time while other jobs shared the machine, took 241 to 426 s of CPU at tt, 403 to 521 s at slow and 344 to 467 s at fast.

Most of the bench's CPU is in its two jitter runs, and their cost follows from the window and the step. In an 11 ns hand-run copy of the tt floor deck every time point was accepted (2584 points, none rejected) at 3.0 Newton iterations each, and 85 % of the time went into loading the devices. Setting reltol, vntol, abstol or bypass left the iteration count as it was. Each jitter run holds about 23,700 time points, so the two take about 2 × 260 CPU s at tt, more than the plan's 480 s for the whole bench, as long as the bench holds this content at 200 steps a ring cycle. Run by ``signoff sim`` while other jobs shared the machine, the bench took 642 CPU s at tt without the save lines and 589 s with them, with identical figures. With the save lines it took 564 s at slow and 683 s at fast, with the figures of the table above.

The retry at fast came from the operating point. With ``fast`` low the refresh switch follows the one-shot, whose delay node hangs on 50 kOhm, and ngspice's gmin stepping pulled that node through its buffer's threshold, flipped the refresh level shifter part-way through the homotopy and stalled. The settling deck now holds the delay node at vdd through the operating point (``.ic v(xreg.rcd)``), where ref low leaves it, and the deck passes its first attempt (design log, section Operating points that stalled in gmin stepping).

Limitations
-----------

- The setpoint current could be cut by a buffer on ``vgate_ref``, which would save about 0.4 mW.
- The rail's dependence on the ring's load current (about 19 mV/mA) is not regulated out. The ring bench must use the real rail.
- The hold drift without a reference is at the resolution of the run and does not show the real leakage.
- Only one run per corner and two crossings have been made. No mismatch run has been made.
- The ``rail_ok`` threshold has no mismatch run. The copy mirror, the comparator pair and its mirror together give an estimated sigma of about 1 % of the threshold, more than the 0.6 % margin of the ramp figure at fast.
- After a 100 ns ``bias_en`` pulse at slow the ring reference's bypass does not close again (section Power-up bench).
- The threshold sits 2.4 % under the settled rail at slow (1.716 V against 1.757 V with the 8.2 mA load), and about 1 % of mismatch is estimated on it. No bench judges that margin yet, and a heavier ring load or mismatch could keep ``rail_ok`` low, so that the controller goes on only after its 5.3 µs time-out.
- The power-up bench takes 165 to 266 s of CPU per corner here, over the 150 s planned.
- The rail tone at 48 MHz has been measured only with a resistor load, not under the ring.
- The supply bench runs one operating point (1.152 GHz at V_mid) and one ripple frequency. Its figures carry the drift of a hold that has not reached its equilibrium.
- The ring's own rail sensitivity comes from a hand-run copy at tt only. The spur bench needs its own run with a clean supply.

Design log
----------

Slow rail start.
  At 50 µA of setpoint current the replica's 37 kOhm and the resistor's 20 kOhm made the hold charge for over 1 µs. The setpoint current was raised to 162 µA and a bypass across the resistor was added while ``fast`` is high.

Hold settled 10 mV high.
  Charge injection of the refresh switch, about 0.3 mV a pulse, balanced against a correction of 3 % per cycle. A dummy pMOS on the switch side of the resistor, driven just after the switch opens, takes the charge back.

Bias core stuck at zero current.
  The first start-up sensed the cascode line, which the supply ramp leaves at about 0.75 V with no core current, so the kick never came and the core stayed off for over 1.5 µs. The start-up now senses a mirrored copy of the core current against a 1.5 µA pull-up.

False operating point of the isolbox.
  With its p-well weakly driven, the kit's isolbox model let the operating point settle several volts below ground, and at the fast corner the first time step failed. Each cell now carries a ``.nodeset`` of 0 V on its isolated wells. It only guides the operating point.

rail_ok on a starved supply.
  ``rail_ok`` compared the rail with 0.9 of a replica on ``vgate_ref``. With vdd33 ramped from 0 over 50 µs, a hand-run deck of the regulator bench's cells raised ``rail_ok`` for good at vdd33 of 1.18, 1.09 and 1.25 V with the rail at 0.36, 0.27 and 0.45 V (tt, slow, fast), and at tt and slow for a while at 0.86 and 0.79 V with no rail at all (design review DR-30). The threshold is now a copy of the setpoint current in rppd, ``no_threshold`` holds ``rail_ok`` low without it, and the rise waits about 0.5 µs. The first cut of the threshold resistor (400 µm) put ``rail_ok`` at 0.947 of the rail in the ramp at fast, and it was lengthened by 1 %.

Simulation time.
  Eight kit delay cells in the one-shot doubled the regulator bench's CPU time. They were replaced by an rppd and cap_cmim delay, and the bench now runs in about 40 s.
