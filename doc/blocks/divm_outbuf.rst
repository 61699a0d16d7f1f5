Programmable divider and output buffer
======================================

This page covers two 1.2 V CMOS cells built from kit standard cells: ``pll_divm``, which divides
the counter clock by 6, 7 or 8 to make the detector's divider clock, and ``pll_outbuf``, which
drives the output clock into the clock tree.

Divider (pll_divm)
------------------

Ports
~~~~~

========  ======  ==========================================================
Port      Dir     Function
========  ======  ==========================================================
vdd, vss  supply  1.2 V core supply and ground
clk       in      counter clock (cnt_clk) from the ÷4 converter, up to 650 MHz
ref       in      48 MHz reference, used only for the restart
sel0      in      ratio select, static
sel1      in      ratio select, static
sync      in      restart request, active high, asynchronous
out       out     divider clock (div_clk) to the detector's div input
========  ======  ==========================================================

===========  ===  ===========================
sel1 sel0    M    out high time (clk periods)
===========  ===  ===========================
0 0          6    3
0 1          7    3.5
1 0          8    4
1 1          8    undefined code, 3.5 high
===========  ===  ===========================

Counter
~~~~~~~

The divider is a four-stage shift counter (q0 to q3, Johnson type) clocked on the rising edge of
clk. The feedback into q0 selects the cycle length: q0 takes the complement of q2 for M = 6, the
complement of q2 and q3 for M = 7, and the complement of q3 for M = 8. These three feedbacks give
cycles of 6, 7 and 8 states in which q0 is high for 3, 4 and 4 states. A second term in the
feedback forces a 0 into q0 whenever q0 q1 or q1 q2 holds the pattern 01. It has no effect on the
main cycle but breaks the parasitic cycles of a plain Johnson counter (010 101 for M = 6, and
0101 1010 for M = 8), so every state reaches the main cycle within a few clk edges. This was
checked on a logic model of the feedback for all 16 states and all three ratios, not in SPICE.

For M = 7 a flop on the falling clk edge detects the last high state (q0 and q3 both high, which
occurs only for M = 7) and closes the output gate half a clk period before q0 falls. The output
is then high for 3.5 of 7 periods. For M = 6 and 8 the gate stays open. Every output edge
comes through the same NAND gate and x2 inverter, so the latency from clk does not depend on M.

Only the rising edge of out matters to the loop. It follows a rising edge of clk by a fixed
latency, the clock-to-output delay of a flop plus two gates.

Restart
~~~~~~~

While sync is high, the arm flop and both synchroniser flops are held reset, so the run signal is
low and the counter is held at its preset, q0 q1 q2 q3 = 1110. Stages 0 to 2 store their bit
inverted, which lets the flop reset produce this state. The preset lies two states after the
rise of q0, so out is high while sync is high, and no output edge appears at release.

After sync falls, the sequence is as follows:

#. The first rising edge of ref sets the arm flop (data tied high, clocked by ref).
#. The first rising clk edge that sees the arm flop set (c1) sets the first synchroniser stage.
#. The next clk edge (c2) sets run, which releases the counter's reset.
#. The counter advances on c3 and every later edge. From the preset, q0 rises on the (M − 2)nd
   advance, which is clk edge cM.

The preset therefore takes up the two-edge synchroniser latency, and the first rising output edge
follows the releasing ref edge by

   delay = (M − φ)·Tclk + L

where φ·Tclk is the time from the last clk edge before ref to the ref edge, and L is the clk to
out latency. When ref falls within the arm time (ref to arm flop output plus the synchroniser's
setup time) before a clk edge, that edge misses it, and the delay is one clk period longer. The
delay always lies between M − 1 and M + 1 clk periods, so in lock the first divider edge falls
within one clk period of the next reference edge.

With sync low, the arm flop stays set and ref has no effect, so the divider runs freely. If the
arm flop powers up clear, the first ref edge releases the counter as after a restart, which was
the case in every free-running simulation at tt.

Results
~~~~~~~

The figures below come from the development testbench ``build/dev/divm/run_divm.py`` at tt
(1.2 V, 27 °C), view: schematic with estimated wires. clk, ref, sync and the selects are driven
through sg13g2_buf_2 cells with clk at 48·M MHz, and out is loaded with the clock pin of an
sg13g2_dfrbp_1 as a stand-in for the detector. Latency is measured from clk to out at 0.6 V.
sync falls at 12 ns and ref then rises at several phases φ against clk.

=====================================  ===========  ===========  ===========
Figure                                 M = 6        M = 7        M = 8
=====================================  ===========  ===========  ===========
clk frequency                          288 MHz      336 MHz      384 MHz
out period                             6.0000 clk   7.0000 clk   8.0000 clk
out duty cycle                         50.0 %       50.0 %       50.0 %
clk to out latency L                   275.8 ps     275.9 ps     275.2 ps
supply current                         49.1 uA      58.8 uA      61.2 uA
out edges before the first ref edge    0            0            0
=====================================  ===========  ===========  ===========

Delay from the releasing ref edge to the first rising out edge, in clk periods:

=====  =======  =====  =======  =====  =======
M = 6           M = 7           M = 8
--------------  --------------  --------------
φ      delay    φ      delay    φ      delay
=====  =======  =====  =======  =====  =======
0.18   5.899    0.12   6.973    0.06   8.048
0.43   5.649    0.37   6.723    0.31   7.798
0.68   5.399    0.62   6.473    0.56   7.548
0.93   6.149    0.87   6.223    0.81   7.298
=====  =======  =====  =======  =====  =======

Every delay matches (M − φ)·Tclk + L except φ = 0.93 for M = 6, where ref came 243 ps before a
clk edge and missed it. For M = 8, ref 318 ps before an edge was caught (7.228) and ref 214 ps
and 111 ps before an edge were not (8.188 and 8.148), so the arm time is between 214 and 318 ps
at tt. The delay therefore lies between about M − 0.8 and M + 0.2 clk periods.

The counter was also run with clk at 650 MHz (ref at clk/M, development runs with only the MOS
corner changed): at tt, at mos_ss with 1.14 V and 85 °C, and at mos_ff with 1.26 V and −40 °C.
Every ratio counted correctly and the M = 7 high time was 3.50 or 3.51 clk periods.

With sync low from the start (``free_run`` in the same testbench), the operating point left the
arm flop clear at every ratio, and the first ref edge released the counter. The first rising out edge came 21.09, 20.09 and 19.34 ns after the first
ref edge for M = 6, 7 and 8, and the following periods were 6.000, 7.000 and 8.000 clk periods.

Output buffer (pll_outbuf)
--------------------------

Ports
~~~~~

========  ======  ===========================================================
Port      Dir     Function
========  ======  ===========================================================
vdd, vss  supply  1.2 V core supply and ground
in        in      output clock from the output pll_cml2cmos, up to 2.1 GHz
en        in      output enable, active high, asynchronous to in
out       out     clock into the clock tree, 200 fF load, low while disabled
========  ======  ===========================================================

The clock passes through two inverters into a NAND gate and then through three inverters
(x2, x4 and x16, a fan-out of about four per stage) into the tree. The output is in AND en,
so it stops low.

The enable is sampled by a flop on the falling edge of in. Its output changes only during the low
half of the clock, while the NAND gate is already closed by the delayed clock, so an en edge at
any time starts or ends the output with a whole pulse. The flop's clock-to-output delay must stay
below the low half-period plus two inverter delays (about 370 ps at 1.536 GHz, 280 ps at
2.1 GHz). When en changes in the flop's aperture, the flop can resolve late but still has this
margin before the gate opens. An enable change reaches out one to two in periods later.

Results
~~~~~~~

The figures below come from the development testbench ``build/dev/divm/run_outbuf.py`` at tt
(1.2 V, 27 °C), view: schematic with estimated wires. in is driven by an sg13g2_buf_4 from a pulse
with 30 ps edges, en by an sg13g2_buf_2, and out is loaded with 200 fF. The cell's own supply is
measured, and the current includes charging the 200 fF load.

=================================  ==========  ==========
Figure                             1.536 GHz   2.1 GHz
=================================  ==========  ==========
out rise, 20 to 80 %               39.2 ps     39.2 ps
out fall, 80 to 20 %               36.4 ps     36.4 ps
in to out, rising edges            256.0 ps    255.8 ps
in to out, falling edges           242.3 ps    241.8 ps
in duty cycle                      49.0 %      48.7 %
out duty cycle                     46.9 %      45.7 %
supply current, enabled            0.819 mA    1.119 mA
=================================  ==========  ==========

To check the gating, en was toggled 26 times at 1.536 GHz with its edge swept from 156 ps before
to 149 ps after the falling edge of in, in 25 ps steps. All 52 output pulses were between 46.9 and
47.0 % of a period wide, and no output excursion crossed 20 % of the supply without reaching
80 % (no runt).

The same testbench at mos_ss (1.14 V, 85 °C) gave 53.4 ps rise and 50.3 ps fall, and at mos_ff
(1.26 V, −40 °C) 28.4 ps and 26.8 ps, at 1.536 GHz. These are development runs with only the MOS
corner changed.

The cell narrows the duty cycle by about 2 % because its rising path is 14 ps slower than its
falling path.

Gating at a band change
~~~~~~~~~~~~~~~~~~~~~~~

A recalibration lowers out_en and sets band 16. If the band moved on the same reference edge as
out_en, the last pulses that the gate still passes could run in the new band (design review DR-31).
The controller therefore lowers out_en first and moves band, force and div_sel two reference cycles
(41.7 ns) later. The testbench ``benches/gating.py`` (bench ``gating``) measures what reaches
clk_out in both orders. It holds the drawn ring, so you run ``make layout`` first and then
``signoff sim signoff/pll.toml gating --corner tt -j 2``, or ``make bench BENCH=gating``, which does
both.

The deck holds the bias cell, the regulator with reg_fast high, the V-to-I with vctrl on a source
at the lock point, and the extracted ring, driven as in the other ring benches. The output
converter on o3p/o3n drives pll_outbuf into 200 fF. The ring's o1p/o1n drive pll_div4 and its
converter as in pll_core, and cnt_clk drives a kit flop as in the ring bench. out_en and the band
bits come from sources through sg13g2_buf_1 cells, as the controller's outputs. Each corner runs
the decks below, two at a time.

.. list-table:: Decks of the gating testbench
   :header-rows: 1

   * - Deck
     - Conditions
     - Used for
   * - ``probe_350``, ``probe_575``, ``probe_800``
     - band 8, then band 24 after 2.5 ns, with vctrl held at V_lo, V_mid or V_hi
     - lock band and lock voltage
   * - ``phase_24``, ``phase_32``
     - lock band with out_en high, up to 6.5 periods after the 3 ns start
     - phase of the event
   * - ``controller_24``, ``controller_32``
     - out_en falls, band 16 two reference cycles later, 3 ns beyond it
     - ``output_gate_period``
   * - ``same_edge_24``, ``same_edge_32``
     - out_en falls and band 16 is set on the same edge
     - same-edge figures

The lock band and voltage are picked as the loop bench picks them. The band law (1/f linear in the
code at each level) through bands 8 and 24 gives every band at V_lo, V_mid and V_hi, the band
nearest N × 48 MHz at V_mid is taken, and vctrl is set where that band's curve meets the target.
At tt for N = 24 and at fast for N = 32 the law picks one band above the band that the ring bench's
nearest-band selection picks, because the target lies near the middle of two bands there (bands 21
and 22 at 1167.2 and 1141.6 MHz by the law at tt). Both bands reach the target inside the control
window.

out_en falls 20 ps after a falling edge of clk_int, which is the edge on which the gate's flop
samples en, and at least five output periods after the start. The flop misses the fall on that
edge, so the gate passes one more pulse half a period later. Of all phases, this one leaves a band
step on the same edge the most time to reach a pulse that the gate still passes. The deck holds no
reference, and in lock the phase of the reference edge against clk_int depends on the divider's
latency and the controller's clock-to-output delay. Note that the ring starts from its balanced
operating point, so its phase at a given time is known only from a run of the same deck. The phase
run is that deck with its source steps past its end, and each event run must keep its clk_int edges
within 1 ps of the phase run's up to the event, or the bench fails. The event runs therefore start
from the options and step with which the phase run ran. An event run that has to be tried again
after a time step too small no longer follows the phase run, and the bench then fails.

The figure of a run is the shortest clk_out period, between rising edges at vdd/2, from the end of
the start until clk_out stops, over the mean period before out_en falls. The mean of the run is
used rather than 1/(N × 48 MHz), because vctrl comes from the band law and holds the ring within
0.3 % of the target. The run's own period stands for the period that the loop holds in lock, and
the ratio then shows only what the gate lets through. A run fails the bench if fewer than four
whole periods come before out_en falls, if clk_out does not rise after it, or if clk_out does not
end low and stay low for three periods to the end of the run while clk_int runs on.

.. list-table:: Figures of the gating testbench
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``period_ratio_min``
     - controller's order, worst of N = 24 and 32
     - ``output_gate_period``, at least 0.95
   * - ``same_edge_period_ratio_min``
     - band step on the same edge, worst of N = 24 and 32
     -
   * - ``period_ratio_nN``, ``same_edge_period_ratio_nN``
     - each ratio in each order
     -
   * - ``edges_after_nN``, ``same_edge_edges_after_nN``
     - clk_out rising edges after out_en's source falls
     -
   * - ``clk_int_ratio_nN``, ``clk_int_ratio_min``
     - shortest clk_int period after the band step over the same mean, which the gate must keep off
       clk_out
     -
   * - ``band_nN``, ``vctrl_nN_v``, ``frequency_error_nN_pct``
     - lock band, vctrl, and the mean period before the event against N × 48 MHz
     -
   * - ``cpu_s``, ``retries``
     - CPU seconds of the bench, runs tried again after a time step too small
     -

The measurements are in ``benches/pllbench/gating.py`` and their tests in
``tests/test_gating_measures.py``. The figures below come from ``signoff sim signoff/pll.toml
gating --corner C -j 2`` at commit a7946d4, with the extracted ring and the other blocks as
schematics with estimated wires. No run was tried again. The same runs at commit bf0f3d0, whose
decks are the same, gave every figure to the last digit but the CPU time, which is given for both.

.. list-table:: Gating testbench at each corner, N = 24 and 32
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - ``period_ratio_min``
     - 0.9995
     - 0.9995
     - 0.9996
     - at least 0.95
   * - ``period_ratio_n24``, ``_n32``
     - 0.9997, 0.9995
     - 0.9996, 0.9995
     - 0.9996, 0.9997
     -
   * - ``same_edge_period_ratio_min``
     - 0.9995
     - 0.9995
     - 0.9984
     -
   * - ``same_edge_period_ratio_n24``, ``_n32``
     - 0.9998, 0.9995
     - 0.9996, 0.9995
     - 0.9984, 0.9997
     -
   * - clk_out edges after out_en falls, N = 24 and 32, both orders
     - 1, 1
     - 1, 2
     - 1, 1
     -
   * - ``clk_int_ratio_n24``, ``_n32``
     - 0.8615, 0.6701
     - 0.5695, 0.7993
     - 0.7225, 0.9501
     -
   * - lock bands, N = 24 and 32
     - 22, 10
     - 14, 5
     - 31, 18
     -
   * - ``vctrl_n24_v``, ``_n32_v``
     - 0.5991, 0.5498
     - 0.5516, 0.5906
     - 0.5568, 0.5967
     -
   * - ``frequency_error_n24_pct``, ``_n32_pct``
     - −0.149, −0.070
     - 0.267, 0.220
     - −0.092, 0.019
     -
   * - ``cpu_s``, at a7946d4 and at bf0f3d0
     - 230.5, 178.4
     - 188.6, 180.0
     - 278.3, 230.0
     - about 200

In both orders the gate passed one more clk_int pulse after out_en fell, at every corner and ratio,
and every clk_out period stayed within 0.2 % of the mean before the event. The second clk_out edge
at slow for N = 32 came from a pulse that was already in the buffer (376 ps from clk_int to
clk_out) when out_en fell.

A band step is not a clean change of frequency. When bits move both ways (band 14 to 16 at slow)
the ring runs up to 1.75 times fast for about 2.5 ns before it settles, slower, in band 16, and the
gate kept every one of those periods off clk_out. A comparison of the clk_int edges of the two runs of each ratio, which is not a figure of
the bench, shows why. The last clk_int rise that the gate passed came 308 to 418 ps after out_en's
source fell and lay at most 1.1 ps from its place in the controller's-order run (fast, N = 24,
which gives the 0.9984). The next edges moved by up to 59 ps, and the ones after by hundreds of
picoseconds. With the band on the same edge, the gate's sampling flop alone closes about half a
clock period before the band step reaches clk_int, and the controller's order adds two reference
cycles to that.

The bench is over its CPU plan of about 200 s at fast, and at tt in one of the two runs. The same
decks took up to 30 % more CPU from one run to the next on the same machine. The two
controller's-order runs take 100 to 155 s of it, because they simulate the 41.7 ns up to the band
step. Ending them once clk_out has stopped would save 75 to 115 s and give the same figure, but
would no longer show clk_out low through the band step.

The deck holds no skew between out_en and the band bits and no controller clock-to-output delay,
and a band step that comes before out_en falls was not run.

Waveform measurements
---------------------

The benches measure waveforms with ``benches/pllbench/measure.py``. Every function takes numpy
arrays (or sequences) and returns floats or arrays. A missing, empty, non-numeric or non-finite
input, arrays of unequal length, or time that goes backwards raises ``MeasureError``, and no
function returns a default in place of a result.

=================================================  ================================================
Function                                           Result
=================================================  ================================================
``crossings(time, value, level, edge)``            times where value crosses level, edge ``"rise"``
                                                   or ``"fall"``, interpolated linearly (an empty
                                                   array if there is none)
``frequency(time, value, level, settle=0.0)``      (n − 1)/(t_last − t_first) over the rising
                                                   crossings at or after settle, at least 3 edges
``phase_errors(ref_edges, div_edges)``             (reference edge times, t_div − t_ref for the
                                                   nearest divider edge), positive when the divider
                                                   lags
``lock_time(ref_edges, div_edges, start, ...)``    ``Lock(time, static_error)``, or ``NotLocked``
``average_power(time, pairs)``                     mean of the sum of v·i by trapezoidal
                                                   integration, current positive when drawn
=================================================  ================================================

In ``phase_errors`` a tie between two divider edges goes to the earlier one. The function raises
``MeasureError`` when a reference edge in the second half of the run (at or after the midpoint of
the first and last reference edges) has no divider edge within half the median reference period.
Errors in the first half are returned as found.

``lock_time`` gives each reference edge its own window, bounded by the midpoints to its
neighbours. The final mean is the mean error of the last ``hold_cycles`` edges, each of which must
have exactly one divider edge in its window. The lock point is the first reference edge at or
after start from which every edge has exactly one divider edge in its window and an error within
``tolerance`` of the final mean. The final mean must be within ``offset_limit``, and at least
``hold_cycles`` reference edges must follow the lock point. ``Lock.time`` is the lock point less
start, and ``Lock.static_error`` is the final mean. A missing or extra divider edge therefore moves
the lock point past it, or prevents lock if it falls in the last ``hold_cycles`` cycles.
``NotLocked`` is a subclass of ``MeasureError``.

``average_power`` raises ``MeasureError`` on a negative mean, which is taken as a current with
the wrong sign.

The tests are in ``tests/test_measure.py`` (``python3 -m pytest tests/test_measure.py -q``).

Design log
----------

* The first enable gate used a latch that was transparent while in was low. An en edge 90 to
  140 ps before the rise of in reached the gate late and narrowed one pulse to 35 % of a period.
  The enable is now sampled by a flop on the falling edge of in, which leaves the whole low
  half-period for its output to settle.
* A NOR gate in the output path made the rising delay 35 ps longer than the falling one (output
  duty 43.7 % for 49 % in). A NAND with three inverters behind it brought the difference to 14 ps.
* With one x16 inverter at the output, the rise time at mos_ss, 1.14 V and 85 °C was 85 ps. Two
  x16 inverters in parallel, driven by an x8, give 53 ps there.
* A plain Johnson counter has parasitic cycles (a divide-by-2 loop for M = 6). A correction term in
  the feedback removes them for all three ratios.
* The counter first gave M = 7 a 57 % duty cycle (four states high of seven). A flop on the
  falling clk edge now ends the high phase half a period early.
