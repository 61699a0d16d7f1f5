Ring oscillator and V-to-I converter
====================================

The oscillator is a four-stage differential npn13G2 CML ring (``pll_ring``) on the 1.8 V rail
from ``pll_reg``. Each stage has a signal pair and a cross-coupled pair that share one pair of
rppd loads of about 400 Ohm. Their tails are separate lv nMOS mirrors, and the V-to-I converter
(``pll_vtoi``) splits a constant current between the two tail lines. Moving current from the
signal pair into the cross-coupled pair adds negative resistance and delay at constant swing, so
the frequency falls. Five binary-weighted cap_cmim units on every output, switched at their
bottom plates, set 32 bands.

Every stage is non-inverting (its output pair follows its input pair), and the ring closes with
one crossed connection from stage 4 to stage 1. Stage 1 (``o1p``/``o1n``) drives ``pll_div4``
and stage 3 (``o3p``/``o3n``) the output ``pll_cml2cmos``.

Ring
----

The stage current is about 1.0 mA (signal plus cross-coupled pair), so the single-ended swing is
0.37 V peak-to-peak around a common mode of 1.61 V. The npn13G2 devices are single emitters
(``Nx=1``), which run near peak fT at 1 mA. The tails are 17.6/0.5 um lv nMOS, four times the
length of the kit minimum to keep flicker noise and mirror error down. Their drains sit at the
emitters, about 0.8 V.

Each output carries, to vss:

* a fixed cap_cmim of 8 x 8 um (97 fF), which is the margin that layout parasitics will use up
  and is removed or trimmed once the ring is drawn;
* five band units of 8, 16, 33, 65 and 130 fF (2.3 um wide, 2.3 to 36.8 um long), each with an
  lv nMOS switch of 1.2 um times the bit weight at minimum length between its bottom plate and
  vss, so R times C is the same on every bit;
* an estimated wire load (``Cwire_*``, 15 fF on stage 1 and 3 outputs, 10 fF elsewhere).

Band code 0 (all switches open) is the fastest band and code 31 the slowest. ``band4`` is the
MSB. The band inputs are 1.2 V CMOS.

An open switch leaves its bottom plate floating, and the plate follows the output through the
capacitor. When the rail ramps up with a switch open, the plate would rise to about 1.6 V and put
that across the switch's gate and drain. A small hv nMOS bleeder (0.3/4 um, gate on ``vrail``)
holds every bottom plate near vss, so an open plate only swings about 0.17 V around 0 V. The
bleeders are long enough that their resistance (hundreds of kOhm) does not load the band
capacitors.

V-to-I converter
----------------

The converter takes ``iref`` (50 uA from ``pll_bias``) into a diode-connected lv nMOS and
mirrors it into an hv pMOS reference on the rail. From there it makes 200 uA in all:

* 140 uA goes straight into the ``tail_a`` diode and is the clamp;
* two 30 uA sources feed an hv pMOS pair with a 14 kOhm rppd between its sources. The pair
  compares ``vctrl`` with 0.575 V from an rppd divider on the rail, and steers its 60 uA between
  ``tail_a`` (rising ``vctrl``) and ``tail_b`` (falling ``vctrl``).

The input pair is thick-oxide because ``vctrl`` can be 0 V while its sources sit near 1.3 V and
its wells at the rail. The sum of the two lines is constant, so the rail current does not move
with ``vctrl`` (within 3 % over the window). Because the pair can at most steer all of its
60 uA, the signal pairs keep at least 70 % of the stage current for any ``vctrl`` from 0 to
1.2 V, well above the 30 % that design review DR-6 asks for and above the 50 % at which a
stage would latch.

.. list-table:: Ports of ``pll_vtoi``
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``vrail``
     - supply
     - 1.8 V ring rail, about 0.3 mA
   * - ``vss``
     - supply
     - ground
   * - ``vctrl``
     - in
     - control voltage, gate of an hv pMOS, no DC current
   * - ``iref``
     - in
     - 50 uA into a diode-connected lv nMOS, about 0.51 V
   * - ``tail_a``
     - out
     - gate line of the signal-pair tails, 140 to 200 uA into a 4/0.5 um lv nMOS diode
   * - ``tail_b``
     - out
     - gate line of the cross-pair tails, 60 to 0 uA into a 4/0.5 um lv nMOS diode

.. list-table:: Ports of ``pll_ring``
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``vrail``
     - supply
     - 1.8 V ring rail, about 4 mA
   * - ``vss``
     - supply
     - ground
   * - ``tail_a``, ``tail_b``
     - in
     - gate lines from ``pll_vtoi``, each stage mirrors them 1:4
   * - ``band0`` to ``band4``
     - in
     - band code, 1.2 V CMOS, ``band4`` the MSB, code 0 the fastest
   * - ``o1p``, ``o1n``
     - out
     - stage 1, to ``pll_div4``
   * - ``o3p``, ``o3n``
     - out
     - stage 3, to the output ``pll_cml2cmos``

Tuning
------

The frequency rises with ``vctrl``. Over the control window (0.35 to 0.80 V) the signal share
moves from about 0.77 to 0.89 and every band tunes by about plus or minus 8 % of its centre, so
the gain is about 0.36 times the frequency per volt (490 MHz/V at 1.344 GHz). Adjacent bands
are about 3 to 4 % apart, which leaves a large overlap and keeps the lock point after
nearest-band selection within about 2 % of a band centre.

Note that the ``vctrl`` input adds about 0.2 pF of hv gate capacitance to the loop filter's C2.

Thin-oxide devices
------------------

Every lv device stays below 1.32 V by construction. The tails have their gates below 0.7 V and
their drains near 0.8 V. A closed band switch has 1.26 V at most on its gate with its drain at
vss, and an open one has its gate at vss and its drain within about 0.2 V of vss. In the
converter the lv devices are diodes and a mirror below 1 V. This has not yet been checked by a
stress bench, in particular during a rail ramp with the switches open.

Testbench
---------

The ``ring`` bench (``benches/ring.py``) powers the ring and the converter from the real
``pll_bias`` and ``pll_reg``, loads stage 1 with ``pll_div4`` and a ``pll_cml2cmos`` after it,
and stage 3 with the output ``pll_cml2cmos``. ``vctrl`` comes from a source through a 180 Ohm
rppd and a 2.5 pF cap_cmim (the filter's C2), and the band code through kit buffers. Run it
with::

    signoff sim signoff/pll.toml ring --corner tt

It runs four transients:

#. every band at V_lo, V_mid, V_hi, 0 V and 1.2 V, with the band code stepped at constant
   ``vctrl`` and the frequency taken from the zero crossings of ``o3p - o3n`` in a window of
   1.8 periods after each step;
#. the three output bands at V_mid and V_mid plus or minus 0.1 V, each plus or minus 25 mV, for
   the local gain;
#. the output bands and their neighbours at V_lo, V_mid and V_hi, at -40 C and at 85 C.

Nearest-band selection takes, among the bands whose window covers the target, the one whose
V_mid frequency is nearest. Drift headroom is taken for every output in both directions (band
picked cold and run hot, and the reverse), less one count of the band search (cnt_clk over 16
reference cycles). The bench writes ``ring_table.csv`` (band, ``vctrl``, frequency in MHz) for
every band at the five control voltages. The measurements are in ``benches/pllbench/ring.py``
and their tests in ``tests/test_ring_measures.py``.

Results
-------

Run: ring bench, tt, schematic with estimated wires.

.. list-table:: Ring bench at tt
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - ``f_min_mhz`` (band 31 at V_lo)
     - 867.8
     - at most 1152
   * - ``f_max_mhz`` (band 0 at V_hi)
     - 2406.7
     - at least 1536
   * - ``overlap_min_pct`` (bands 3 and 4)
     - 73.5
     - at least 15
   * - ``drift_headroom_pct`` (1152 MHz, band 22 picked cold, run hot)
     - 4.19
     - at least 0
   * - ``stopped_bands``
     - 0
     - at most 0
   * - ``local_chord_ratio_min``, ``local_chord_ratio_max``
     - 0.956, 1.011
     - 0.9 to 1.1
   * - ``i_ring_ma`` (ring and converter)
     - 4.365
     -

.. list-table:: Output bands at tt
   :header-rows: 1

   * - Output
     - Band
     - ``vctrl`` at lock
     - Kv (chord)
   * - 1.152 GHz
     - 21
     - 0.546 V
     - 428 MHz/V
   * - 1.344 GHz
     - 15
     - 0.538 V
     - 498 MHz/V
   * - 1.536 GHz
     - 11
     - 0.596 V
     - 553 MHz/V

The whole bench takes 1114 s of CPU at tt, far above the 3 minutes planned for it. About two
thirds go to the band sweep (about 400 ns of transient at 8 ps steps), and the bias cell and the
regulator cost about as much per step as the ring itself.

Open issues
-----------

* The bench takes about 19 minutes of CPU per corner (1114 s at tt) against the 3 minutes of the
  CPU budget. The band sweep needs about 400 ns of transient at 50 steps a cycle, and the real
  bias cell and regulator roughly double the cost of each step.
* The fast corner has not been run. The slow corner (ss, 85 C, 3.135 V and 1.14 V) gave
  ``f_min`` 733 MHz, ``f_max`` 1992 MHz, a smallest overlap of 69.3 %, drift headroom 3.33 %
  (1344 MHz, band 10 picked cold, run hot), no stopped band, local over chord gain 0.931 to
  1.016 and 4.459 mA, with output bands 15, 9 and 5 and Kv of 355, 418 and 472 MHz/V (run:
  ring bench, slow, schematic with estimated wires, 1274 s of CPU including one retry).
* No bench checks the thin-oxide voltages yet. The bleeders have one size for every bit, so
  the MSB plate (130 fF) may rise further than the LSB plate during a fast rail ramp.
* The fixed 97 fF per output is the only margin for layout. A drawn ring at 0.45 of the
  schematic would top out near 1.08 GHz at tt even with the fixed capacitors removed, so the
  band set will have to be revisited after extraction.
* ``V_mid`` comes from a divider on the rail, so rail noise reaches the tuning at about a third
  of Kv on top of the ring's own rail sensitivity. Neither has been measured.
* Phase noise and the flicker corner of the tails have not been estimated.

Design log
----------

Mirror error from short tails
   The first tails at 0.26 um carried 1.3 mA instead of 1.0 mA, because their drains sit 0.3 V
   above the diode in the converter. They are now 0.5 um long, and the converter runs its
   diodes at 1:4 and higher overdrive.

Slow tuning response
   With 0.5 pF of decoupling on each tail line and diodes at 15 uA, a ``vctrl`` step took more
   than 10 ns to settle. The decoupling is gone (the four stages' emitter ripple cancels on the
   shared lines) and the converter current doubled to 200 uA, so the lines now settle in about
   1 ns.

Operating point of the bench
   Forcing a small ring imbalance with ``.ic`` made the transient operating point fail in the
   isolbox junctions of the bias cell and the follower. The ring starts on its own from the
   balanced point, so the bench does without ``.ic``. The same junctions fail now and then
   without it, and a 1 TOhm shunt on every node (``.option rshunt``) lets Newton converge. The
   bench retries with other options a bounded number of times.

Settling of the local-gain steps
   The first tt run read a local-over-chord ratio of 0.876 on the first step after each band
   change, because ``vctrl`` behind 430 Ohm and 2.7 pF had not settled within 3 ns. The source
   is now 180 Ohm and the settle 3.5 ns.

Step failure at 85 C
   The first run at the slow corner stopped 47 ns into the band sweep with a time step too small
   in a cross-pair HBT, while the ring ran normally. The bench now retries a failed run with a
   maximum step 15 % shorter and other solver options, at most four times.
