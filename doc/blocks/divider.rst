CML divider and converters
==========================

The feedback path starts at ring stage 1 with ``pll_div4``, a static CML divide-by-4 on the 1.8 V rail. Its output goes through ``pll_cml2cmos`` to a 1.2 V CMOS clock (cnt_clk) that clocks ``pll_divm`` and the frequency counter. A second ``pll_cml2cmos`` takes ring stage 3 directly and drives ``pll_outbuf``.

Divide-by-4
-----------

``pll_div4`` is two divide-by-2 stages, each a master and a slave latch. A latch is an npn13G2 sense pair and an npn13G2 hold pair over two lv nMOS clock switches and an lv nMOS tail. Two HBT levels would need about 2.5 V, which the rail does not give, so the clock switches are MOS.

The clock reaches the switch gates through npn13G2 emitter followers, so the ring's 1.6 V common mode is moved one Vbe down to about 0.8 V. No lv gate sees the ring's common mode (design review DR-11), and the followers present only about 2 fF to each ring output. The second stage is clocked the same way from the first stage's slave outputs.

Every latch runs at about 0.1 mA into 2.8 kOhm loads, which gives 0.26 V of swing and a deliberately slow latch. While the clock crosses zero, both latches of a stage conduct in part. A fast latch pair then passes the data round the whole loop within the crossing and the stage toggles twice, or it runs at its own frequency and ignores the clock. With the earlier 0.4 mA latches the first stage ran at 2.3 GHz by itself at the fast corner and divided a 1.5 GHz ring only above about 0.4 V of swing (design review DR-12). A slower latch needs a longer crossing to pass the data round, so a smaller and slower clock still divides. The clock switches are 8 um wide at about 50 uA each, a low current density, so a small clock steers the tail.

Each latch has its loads under a shared top resistor that drops about 0.1 V, so an output high is at about 1.7 V, not at the rail. The drain of a switch that is off can then rise no higher than about one Vbe below 1.7 V. A 21 kOhm rppd from each tail node to vss keeps the switch drains down when ``ibias`` is absent, for example while the bias cell starts.

``ibias`` comes from ``iref_div`` of the bias cell, a PTAT plus CTAT current in the pump's ratio. It follows 1/R of rppd, so the latch swing holds over temperature and process. The ring's own tail stays PTAT, so the ring's swing is smallest at −40 °C (see the bias cell note), and the bench below measures the margin there.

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
     - iref_div, 25 uA at tt into a diode-connected lv nMOS, port at about 0.57 V
   * - inp, inn
     - input
     - CML clock from ring stage 1, common mode 1.55 to 1.65 V
   * - outp, outn
     - output
     - CML clock at a quarter of the input frequency, high about 1.74 V, swing about 0.26 V

.. list-table:: pll_div4 currents at tt, operating point in the divider bench's deck
   :header-rows: 1

   * - Branch
     - Current
   * - First stage latches, tails and bleeders
     - 2 x 94 uA
   * - Second stage latches, tails and bleeders
     - 2 x 92 uA
   * - Clock followers, both stages
     - about 190 uA
   * - Whole cell from the rail
     - 0.56 mA

The cell draws 1.1 mA less from the rail than the earlier 0.4 mA design, which saves about 3.7 mW at 3.3 V.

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

You run the ``divider`` bench with ``signoff sim signoff/pll.toml divider --corner tt``. Every deck holds the real ``pll_bias``, ``pll_reg``, ``pll_vtoi`` and ``pll_ring``, instantiated as in the loop bench's ring deck: the refresh switch held closed, the control voltage through a 180 Ohm rppd onto the filter's C2 (1.24 pF), the pump's reference input, a kit flip-flop on cnt_clk and an sg13g2_inv_4 for the input of ``pll_outbuf``. Ring stage 1 drives ``pll_div4`` and ring stage 3 the output converter. No ideal source stands in for a block. Every deck starts from its operating point, where the ring reaches its full swing within 1.5 ns, and runs with trap integration at 50 steps of the highest ring frequency in that deck.

The bench first picks the bands as nearest-band selection would at its corner. One deck holds bands 0 and 31 in turn at V_mid. From these two the period is taken as linear in the band code, and for each of N = 24, 28 and 32 the two neighbouring bands expected to enclose the target are run, one deck per ratio. If they do not enclose it, the pair moves by one code and runs again. The band picked is the nearest at V_mid of all bands run. A target beyond the end bands takes the end band. Each band is read 2.5 ns after its code steps, because a step from band 15 to 16 needs about 2 ns to settle and an earlier reading moved with the ring's start. Every deck holds the shared driver nets at their levels through the operating point (``.ic``), because gmin stepping otherwise pulls them through the regulator's logic thresholds and can stall (design log, section Operating points that stalled in gmin stepping).

Three count decks follow, one for each ratio, with ``pll_divm`` set to M = N/4 on cnt_clk and a kit flip-flop on its output as the detector's input. sync falls at 6.5 ns and the reference, through an sg13g2_buf_2, rises at 7.5 ns, 3 ns after cnt_clk has started. The control voltage is held at one end of the window through the restart and steps to the other end just after the first divider edge, so the first whole divider period covers both ends. N = 32 starts at 0.35 V and the others at 0.80 V. The step time is scheduled for the latest first divider edge that the frequency estimate allows. The deck then ends at the first cnt_clk fall after the second divider edge, through an ngspice ``stop when`` line. That line arms once the high phase of div_clk after the latest possible first edge is over, and then waits for div_clk high and cnt_clk low, so it can't fire on the first edge. It only watches the run, but ngspice places a time point at the arm time, so every time point up to the arm time is the one the full transient would take, and later points lie on a grid shifted by that one point. A run that ends neither at the halt nor at its scheduled end fails. Without a halt the deck runs to its scheduled end, as before. Two swing decks, one at the lowest frequency picked (N = 24 at 0.35 V) and one at the highest (N = 32 at 0.80 V), let ``pll_div4`` divide while the ring's current falls. A kit nMOS steals current from ``iref_ring`` before the V-to-I converter. Its gate is driven through an rppd and rises from 0.5 V to 0.85 V over 24 ns, which takes the ring swing from about 0.3 V to below 0.1 V. Up to three decks run side by side. Every deck keeps only the vectors that the bench reads, through a ``save`` line, because storing every node at each time point costs CPU.

Counts are taken in ring cycles. The rising zero crossings of ring stage 1 give the ring's cycle count at any time by interpolation, so an output period holds a whole number of ring cycles whatever the delay through the chain. Each cnt_clk period in the settled part of each window end must hold 4 ring cycles, and the divider period 4M. The smallest dividing swing comes from the crossings, both ways, of the first stage's slave outputs (one ring cycle apart) and of the ``pll_div4`` outputs (two first-stage crossings apart). Each stage is judged against its own input, so a failure is placed at the stage where it starts. The figure is the swing of the last ring cycle that ends before the first gap that is off by half a cycle or more. The measurements are in ``benches/pllbench/divide.py`` and their tests in ``tests/test_divide.py``.

The thin-oxide stress is measured by ``benches/pllbench/stress.py``. It reads ``pll_div4`` and ``pll_cml2cmos`` from the netlist that signoff writes, finds every sg13_lv_nmos and sg13_lv_pmos under the three instances (through any level of subcircuit), saves each terminal node in every count and swing deck, and takes the largest voltage between any two of d, g, s and b. Its tests are in ``tests/test_stress.py``.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - count_error
     - worst miscount in ring cycles, over every cnt_clk period at both window ends and every whole divider period, N = 24, 28, 32
     - 0
   * - sensitivity_margin
     - swing_min_v over div4_sensitivity_v
     - at least 1.5
   * - swing_min_v
     - smallest single-ended swing of ring stage 1 (median of a window end, the smaller of o1p and o1n), over every window end and ratio
     -
   * - div4_sensitivity_v
     - largest of the two smallest dividing swings
     -
   * - restart_error_clk
     - worst distance, in cnt_clk periods, from the first divider edge after the releasing reference edge to M cnt_clk periods after that edge, M = 6, 7, 8
     - at most 1
   * - lv_stress_v
     - largest voltage between two terminals of any lv device in ``pll_div4`` and both converters, every deck
     - at most 1.32 V
   * - band_24, band_28, band_32
     - bands picked
     -
   * - i_div4_ma
     - rail current of ``pll_div4``, mean over the count windows
     -
   * - retries
     - runs tried again after a time step too small
     -
   * - cpu_s
     - CPU time of the bench and its ngspice runs
     -

M cnt_clk periods equal one reference period in lock. The bench measures the restart against M periods because the ring does not run at the target frequency at the ends of the window.

Results
-------

All figures below are from the schematic with estimated wires. The tt, slow and fast columns are the divider bench of the last CI run of the static-error work (clean clone, decks without KLU), and the last column is ``signoff sim signoff/pll.toml divider --corner slow --at temp=-40`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow at -40 °C
   * - count_error
     - 0
     - 0
     - 0
     - 0
   * - sensitivity_margin
     - 2.870
     - 3.217
     - 2.115
     - 3.073
   * - swing_min_v
     - 0.355
     - 0.398
     - 0.298
     - 0.275
   * - div4_sensitivity_v
     - 0.124
     - 0.124
     - 0.141
     - 0.090
   * - smallest dividing swing, N = 32 at 0.80 V (V)
     - 0.094
     - 0.088
     - 0.091
     - 0.063
   * - restart_error_clk
     - 0.780
     - 0.203
     - 0.718
     - 0.567
   * - restart delay, M = 6, 7, 8 (clk periods)
     - 5.22, 6.59, 7.67
     - 6.20, 6.87, 7.83
     - 5.39, 6.28, 7.70
     - 5.87, 7.14, 7.43
   * - lv_stress_v
     - 1.237
     - 1.237
     - 1.297
     - 1.187
   * - band_24, band_28, band_32
     - 21, 16, 11
     - 14, 9, 5
     - 31, 23, 18
     - 15, 9, 6
   * - ring at 0.35 V and 0.80 V, N = 32 (MHz)
     - 1399, 1644
     - 1443, 1649
     - 1365, 1679
     - 1367, 1673
   * - i_div4_ma
     - 0.578
     - 0.524
     - 0.643
     - 0.517
   * - retries
     - 0
     - 0
     - 0
     - 0
   * - cpu_s
     - 484
     - 496
     - 624
     - 680

In the earlier runs, which used KLU in these decks, div4_sensitivity_v came from N = 24 at 0.35 V in every column, where the stolen current had slowed the ring to 865, 822, 873 and 796 MHz, and the smallest ring swing was at 0.80 V in every column. At fast, N = 24 takes band 31, the slowest band, because it runs at 1148 MHz at V_mid, just below the target, and band 30 is farther away. In those runs the worst thin-oxide stress was on the cnt_clk converter's output nMOS (drain to source) at tt and fast, on a clock switch of the second stage of ``pll_div4`` (drain to body) at slow, and on a squaring inverter of the output converter at slow and -40 °C; where it lies in the runs above was not read again. The picked bands agree with those of the ring bench at tt, slow and fast.

CPU time depends on the load from other jobs on the machine.

The ring slows as its current is stolen, by about 20 % at the swing where ``pll_div4`` stops dividing. The divider needs more swing at a lower frequency in this range, so the measured sensitivity lies on the safe side of the sensitivity at the picked frequency.

Design log
----------

Slow start of the bias mirrors
   The first cut used L = 1 um mirrors, about 2 pF of gate on ``ibias``, which 25 uA charged in about 40 ns. The mirrors now use L = 0.5 um, and the bench settles within 10 ns.

Tail currents above target
   At L = 0.5 um the mirrors gave 0.54 mA for a 16x tail. The tail widths were scaled to the measured 34 uA/um.

Output overshoot at the fast corner
   The first converter drove fan-outs of 2 to 3. At the fast corner its output rose 73 mV above vdd by Miller kick-back (development deck, converter alone at 2600 MHz), and ``lv_stress_v`` was 1.333 V on the output nMOS (``divider`` bench, fast). A fan-out of 8 in the predriver brought it to 1.297 V, but left the output converter at 40% duty cycle at 2100 MHz (``divider`` bench, slow), because cq no longer reached the rails. A capacitor from an antiphase predriver to the output cancelled the kick in steady state, but during start-up the two paths are not yet in antiphase, and it put 1.36 V across the dummy predriver (development deck at the fast corner, 2600 MHz from a 2 ns supply ramp). The cell now uses a fan-out of 4, the minimum MIM from bn to cq, and 24 fF on the output.

Coincident edges in the division count
   At the slow corner the delay through the divider and converter was close to a whole number of input periods. Counting input edges between two output edges then gave 4 and 3 by turns, and the bench reported a failure at 2600 MHz (``divider`` bench, slow) where the output was correct. Each output edge was then matched to its nearest input edge. The present bench interpolates the ring's cycle count at each output edge instead, which holds for any delay.

First stage running free at the fast corner
   With the real ring, bias cell and regulator (development deck at fast, band 18, vctrl 0.593 V), ring stage 1 ran at 1536 MHz with 0.31 V of swing, and the first stage's outputs ran at 2304 MHz by themselves, so cnt_clk ran at 1143 MHz. The waveforms showed the master and the slave both toggling at every clock crossing. The 0.4 mA latches with 750 Ohm loads passed the data round the loop while both clock switches conducted. The earlier bench drove the cell from an ideal 0.4 V trapezoid and did not see this (design review DR-13). In a development deck with a sine drive through 200 Ohm, the smallest dividing swing at the fast corner was 0.45 V at 1.0 GHz and 0.38 V at 1.6 GHz. Latches at 0.1 mA into 2.8 kOhm brought it to 0.14 V and 0.09 V. The clock switches and followers were halved with the tail current, and the second stage was slowed the same way.

Ring swing falling at -40 °C
   The ring's tail reference is PTAT. A DC sweep of the bias cell gave a ring current times load resistance that fell by a third from 85 °C to -40 °C at every process corner, and the ring's swing at fast (-40 °C) was 0.31 V against 0.37 V at tt. A tail in the pump's ratio (PTAT plus CTAT) held the product within 3 % and the swing at fast at 0.37 to 0.40 V, and this bench passed with it at every corner. The ring bench at slow then stopped, because the band picked at -40 °C lay beyond the bands it runs at 85 C. A development deck of band 14 at slow showed the V_mid frequency 4.6 % higher at -40 °C than at 85 °C, against 1.0 % with the PTAT tail, because the ring runs faster with more current. The revised ring bench, run with that tail, gave a drift headroom of 1.43 % at slow against 3.32 % with the PTAT tail (see the ring note). The ring tail went back to PTAT. ``iref_div`` kept the pump's ratio, and the divider's sensitivity alone carries the margin.

Band codes that step the wrong way
   At tt band 16 ran faster than band 15 at V_mid (1367 against 1355 MHz), where the carry into bit 4 changes every switch. The first band search took the pair 16 and 17 as enclosing 1344 MHz and picked band 16. The bench now takes the nearest of every band it has run.

Restart before cnt_clk ran
   cnt_clk starts 3.6 to 4.4 ns after the operating point. With the reference at 4.1 ns the first clk edge came 0.3 ns after it, and the restart delay was 5.2 clk periods for M = 6 with no clk edge before the reference. The reference now rises at 7.5 ns.

Operating point with the 1.2 V supply at zero
   A first version ramped vdd from 0 V after the operating point, to catch the converter's start-up stress as the earlier bench did with all supplies. With vdd at 0 V the regulator's logic was unpowered, the operating point fell back to the transient method, and the rail stayed near 0 V. The bench now starts with every supply on, so ``lv_stress_v`` no longer covers a supply ramp.

Open items
----------

- ``lv_stress_v`` covers the running chain, the window steps and the falling swing, but no supply start-up. A start with the real regulator takes about 200 ns of rail rise, which the bench cannot afford.
- The bench takes 7 to 10 CPU minutes a corner, depending on the load of the machine, against the 5 minutes of the plan. Each count deck needs the restart and one whole divider period, about 45 ns, and ``pll_divm``'s kit flip-flops raise the cost of every step by about 70 % over the ring deck.
- The smallest dividing swing is measured at a ring frequency up to 20 % below the picked one, and its resolution is about one ring cycle of the falling swing (about 15 mV). Earlier runs at tt with small changes to the deck gave 0.142 to 0.170 V, the higher values while the second stage was still judged against the ring.
- Each restart delay is one sample of the reference phase against cnt_clk, and the phase differs from run to run.
- Each self-biased inverter of the converters draws its crowbar current all the time (about 0.17 mA from vdd for a converter at rest).
- Mismatch has not been run.
