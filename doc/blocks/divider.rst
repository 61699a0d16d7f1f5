CML divider and converters
==========================

The feedback path starts at ring stage 1 with ``pll_div4``, a static CML divide-by-4 on the 1.8 V rail. Its output goes through ``pll_cml2cmos`` to a 1.2 V CMOS clock (cnt_clk) that clocks ``pll_divm`` and the frequency counter. A second ``pll_cml2cmos`` takes ring stage 3 directly and drives ``pll_outbuf``.

Divide-by-4
-----------

``pll_div4`` is two divide-by-2 stages, each a master and a slave latch. A latch is an npn13G2 sense pair and an npn13G2 hold pair over two lv nMOS clock switches and an lv nMOS tail. Two HBT levels would need about 2.5 V, which the rail does not give, so the clock switches are MOS.

The clock reaches the switch gates through npn13G2 emitter followers, so the ring's 1.6 V common mode is moved one Vbe down to about 0.8 V. No lv gate sees the ring's common mode (design review DR-11), and the followers present only about 2 fF to each ring output. The second stage is clocked the same way from the first stage's slave outputs.

Each latch has its loads under a shared top resistor that drops 0.1 V, so an output high is at about 1.7 V, not at the rail. The drain of a switch that is off can then rise no higher than about one Vbe below 1.7 V. A 21 kOhm rppd from each tail node to vss keeps the switch drains down when ``ibias`` is absent, for example while the bias cell starts.

.. list-table:: pll_div4 ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vrail
     - supply
     - 1.8 V ring rail from ``pll_reg``
   * - vss
     - supply
     - ground
   * - ibias
     - input
     - iref_div, 25 uA into a diode-connected lv nMOS, port at about 0.58 V
   * - inp, inn
     - input
     - CML clock from ring stage 1, common mode 1.55 to 1.65 V
   * - outp, outn
     - output
     - CML clock at a quarter of the input frequency, high about 1.7 V, swing about 0.3 V

.. list-table:: pll_div4 currents at tt, design values
   :header-rows: 1

   * - Branch
     - Current
   * - First stage latches
     - 2 x 0.4 mA
   * - Second stage latches
     - 2 x 0.25 mA
   * - Clock followers
     - 2 x 115 uA, 2 x 87 uA
   * - Tail bleeders
     - 4 x 17 uA

CML to CMOS converter
---------------------

``pll_cml2cmos`` starts with two npn13G2 emitter followers biased from ``ibias``, which move the input down by one Vbe and isolate the ring from the inverters. Each follower output is AC-coupled through 54 fF of cap_cmim to an lv inverter that biases itself at its own threshold through a 50 kOhm rppd from its output. The duty cycle therefore follows the input waveform, not the input common mode or the corner. Two squaring inverters with a cross-coupled keeper pair follow. The keepers pull the crossings of the two paths together.

The predriver drives the output stage at a fan-out of about 4. Gate-drain overlap lifts a CMOS node above vdd when its driver's input moves first, and at the fast corner (vdd 1.26 V) the first converter's output rose 73 mV above vdd, which put 1.333 V across the output nMOS. Two capacitors keep this down. Ccq (minimum cap_cmim) couples bn, which moves opposite to bp, onto cq, and cancels most of the kick from the predriver's own overlap. Cout (24 fF) damps the rest on the output. The dummy on the unused path is gate capacitance only, because a switching dummy with no load overshoots the most.

.. list-table:: pll_cml2cmos ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vrail
     - supply
     - 1.8 V rail, for the input followers only
   * - vdd
     - supply
     - 1.2 V
   * - vss
     - supply
     - ground
   * - ibias
     - input
     - iref_conv or iref_outconv, 25 uA into a diode-connected lv nMOS
   * - inp, inn
     - input
     - CML clock, common mode 1.4 to 1.65 V, from ``pll_div4`` or ring stage 3
   * - out
     - output
     - 1.2 V CMOS clock

The input capacitance is about 2 fF at each input of either cell, from an AC run at 1 to 2 GHz at tt with the other input held at 1.6 V.

Testbench
---------

You run the ``divider`` bench with ``signoff sim signoff/pll.toml divider --corner tt``. It builds a stand-in for a ring stage, an npn13G2 pair with rppd loads on the rail whose bases are driven with edges a quarter period long, so the clock has the ring's source impedance and edges. The stand-in drives ``pll_div4`` and the output converter, and ``pll_div4`` drives the cnt_clk converter, which is loaded by ``pll_divm`` set to M = 8. A kit inverter (sg13g2_inv_4) stands in for the input of ``pll_outbuf``. The rail is a fixed 1.8 V source, and ideal 25 uA sources stand in for ``pll_bias``.

The bench makes two runs. The first starts from all supplies at 0 V, ramps them over 5 ns with the bias currents 2 ns behind, and then divides 1536 MHz at 0.4 V of single-ended swing. The second starts quickly and steps the input through 2100, 2600 and 3100 MHz at 0.3 V of swing, the lowest the ring gives.

The thin-oxide stress is measured by ``benches/pllbench/stress.py``. It reads ``pll_div4`` and ``pll_cml2cmos`` from the netlist that signoff writes, finds every sg13_lv_nmos and sg13_lv_pmos under the three instances (through any level of subcircuit), saves each terminal node, and takes the largest voltage between any two of d, g, s and b over both runs. Its tests are in ``tests/test_stress.py``.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - lv_stress_v
     - largest voltage between two terminals of any lv device in ``pll_div4`` and both converters, both runs, start-up included
   * - div_ratio
     - cnt_clk periods over input rising edges divided by 4, at 1536 MHz after start-up
   * - duty_pct
     - duty cycle of cnt_clk at 1536 MHz input
   * - duty_out_pct
     - duty cycle of the output converter at 2100 MHz
   * - f_in_max_mhz
     - highest input step at which every cnt_clk period holds exactly four input edges, all lower steps passing too
   * - i_rail_ma
     - rail current of ``pll_div4`` and the cnt_clk converter
   * - i_vdd_ma
     - 1.2 V current of the cnt_clk converter and ``pll_divm``
   * - i_rail_outconv_ma, i_vdd_outconv_ma
     - currents of the output converter at 1536 MHz
   * - cpu_s
     - CPU time of the bench

Results
-------

All figures below are from the schematic with estimated wires, ``divider`` bench, one run per corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lv_stress_v
     - 1.239
     - 1.190
     - 1.298
   * - div_ratio
     - 1.000
     - 1.000
     - 1.000
   * - duty_pct
     - 50.13
     - 49.80
     - 50.29
   * - duty_out_pct
     - 49.45
     - 48.43
     - 49.50
   * - f_in_max_mhz
     - 3100
     - 3100
     - 3100
   * - i_rail_ma
     - 1.850
     - 1.817
     - 1.871
   * - i_vdd_ma
     - 0.155
     - 0.131
     - 0.202
   * - i_rail_outconv_ma
     - 0.173
     - 0.172
     - 0.174
   * - i_vdd_outconv_ma
     - 0.246
     - 0.225
     - 0.276
   * - cpu_s
     - 124
     - 144
     - 176

CPU time depends on the load from other jobs on the machine.

f_in_max_mhz is the top of the steps that the bench tries, so the divider may work above 3100 MHz. At tt and slow the worst stress is on a squaring inverter of the output converter (``xoutconv.xmn2p``, drain to source), at tt on the step from 2100 to 2600 MHz and at slow during start-up. At fast it is on the output nMOS (``xoutconv.xmn4``, drain to source) at 6.1 ns, 22 mV inside the limit. The rail current of ``pll_div4`` alone is about 1.68 mA at tt.

Design log
----------

Slow start of the bias mirrors
   The first cut used L = 1 um mirrors, about 2 pF of gate on ``ibias``, which 25 uA charged in about 40 ns. The mirrors now use L = 0.5 um, and the bench settles within 10 ns.

Tail currents above target
   At L = 0.5 um the mirrors gave 0.54 mA for a 16x tail. The tail widths were scaled to the measured 34 uA/um.

Output overshoot at the fast corner
   The first converter drove fan-outs of 2 to 3. At the fast corner its output rose 73 mV above vdd by Miller kick-back (development deck, converter alone at 2600 MHz), and ``lv_stress_v`` was 1.333 V on the output nMOS (``divider`` bench, fast). A fan-out of 8 in the predriver brought it to 1.297 V, but left the output converter at 40% duty cycle at 2100 MHz (``divider`` bench, slow), because cq no longer reached the rails. A capacitor from an antiphase predriver to the output cancelled the kick in steady state, but during start-up the two paths are not yet in antiphase, and it put 1.36 V across the dummy predriver (development deck at the fast corner, 2600 MHz from a 2 ns supply ramp). The cell now uses a fan-out of 4, the minimum MIM from bn to cq, and 24 fF on the output.

Coincident edges in the division count
   At the slow corner the delay through the divider and converter was close to a whole number of input periods. Counting input edges between two output edges then gave 4 and 3 by turns, and the bench reported a failure at 2600 MHz (``divider`` bench, slow) where the output was correct. Each output edge is now matched to its nearest input edge, and the count is the difference of their indices.

Open items
----------

- The stress margin at the fast corner is 22 mV. It is set by the edge rates in the converter.
- The ring stand-in has a fixed swing and common mode. The real ring's waveform, and the rail from ``pll_reg``, are checked only in the ``ring`` and ``loop`` benches.
- Each self-biased inverter draws its crowbar current all the time (about 0.17 mA from vdd for a converter at rest).
- Mismatch and the crossings of corners (slow and cold, fast and hot) have not been run.
- The kit's HBT model prints a note that its temperature limiting function received NaN, during gmin stepping of the operating point with every supply at 0 V (seen in the slow runs). The operating point then converges and the run completes. The cause has not been looked into.
