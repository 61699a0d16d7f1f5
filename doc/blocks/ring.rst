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

* a fixed cap_cmim of 9 x 6.4 um (88 fF), which sets the band centres on the drawn ring;
* five band units of 8, 16, 32, 64 and 127 fF (4.6 um tall, 1.15 to 18.4 um wide), each with an
  lv nMOS switch of 1.2 um times the bit weight at minimum length between its bottom plate and
  vss, so R times C is the same on every bit;
* the wiring of the drawn ring, about 20 fF (see Layout).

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
mirrors it 1:8 into an hv pMOS reference on the rail. From there it makes 1.6 mA in all:

* 1.12 mA goes straight into the ``tail_a`` diode and is the clamp;
* two 240 uA sources feed an hv pMOS pair with a 1.73 kOhm rppd between its sources. The pair
  compares ``vctrl`` with 0.575 V from an rppd divider on the rail, and steers its 480 uA between
  ``tail_a`` (rising ``vctrl``) and ``tail_b`` (falling ``vctrl``).

The tail lines end in lv nMOS diodes of 32/0.5 um (eight fingers), and every ring tail (17.6/0.5
um) mirrors its line at 0.55. The currents follow from the noise. Every device between ``iref``
and the tails adds its current noise to a line, and a line's diode turns it into a voltage that
all four tails on that line mirror in phase. At a fixed current density, the noise power that one
line's devices put into the tails falls with the ratio of the tail to the diode. The first design
ran the lines at 200 uA into 4/0.5 um diodes (1:4.4), and its two diodes and split pair then gave
more than half of the random jitter estimate (see the design log, Random jitter in lock). Every
device after the reference diode is now eight times its first size at the same current density,
so the tuning is the same and the converter's own share has an eighth of the power. The
degeneration is eight of the first design's 0.5/13 um rppd in parallel, because one strip eight
times as wide would carry a bend resistance more than eight times as large. The converter takes
1.75 mA more from the rail than before, about 5.8 mW at 3.3 V.

The input pair is thick-oxide because ``vctrl`` can be 0 V while its sources sit near 1.3 V and
its wells at the rail. The sum of the two lines is constant, so the rail current does not move
with ``vctrl`` (within 3 % over the window). Because the pair can at most steer all of its
480 uA, the signal pairs keep at least 70 % of the stage current for any ``vctrl`` from 0 to
1.2 V, well above the 30 % that design review DR-6 asks for and above the 50 % at which a
stage would latch.

The 0.575 V tap carries 4 pF of cap_cmim. The divider's two rppd give about 20 kOhm, so the tap's
own noise falls from about 2 MHz, near the loop bandwidth, and the tap follows the rail within
0.4 us at start.

.. list-table:: Ports of ``pll_vtoi``
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``vrail``
     - supply
     - 1.8 V ring rail, about 2.0 mA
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
     - gate line of the signal-pair tails, 1.12 to 1.6 mA into a 32/0.5 um lv nMOS diode
   * - ``tail_b``
     - out
     - gate line of the cross-pair tails, 480 to 0 uA into a 32/0.5 um lv nMOS diode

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
     - gate lines from ``pll_vtoi``, each stage mirrors them at 0.55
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

Note that the ``vctrl`` input adds about 0.59 pF of hv gate capacitance to the loop filter's C2. The model bench measures it at every corner and adds it to the C2 that the loop model takes.

Layout
------

The ring is the one drawn block. ``layout/pll_ring.py`` is a KLayout script that places the kit's
cells and draws every wire by its coordinates. It takes the npn13G2 from the kit's primitive
library (its generator gives a transistor that the DRC deck refuses) and the nmos, nmosHV, rppd,
cmim and via stacks from the kit's PCells. Build the GDS and its picture with::

    make layout          # build/gds/pll_ring.gds
    make layout-plot     # doc/plots/pll_ring_layout.png

.. image:: ../plots/pll_ring_layout.png
   :width: 60%

The four stages are one tile of 68.6 um, placed four times and turned by 90 degrees about the
ring's centre, stage 1 at the top left and the others clockwise. Each tile takes its input pair
on the edge that faces the stage before and gives its output pair on the edge that faces the
next, so every stage drives the same wire into the same load. The crossing that closes the ring
is drawn inside the input wires of stage 1, which is the only difference between the tiles.

Inside a tile, the four npn13G2 stand in one row (cross, signal, signal, cross), each in the
kit's substrate ring, which is contacted to vss. The signal tail sits centred under the signal
pair, and the cross tail is split into two halves under the outer transistors, so both tails
share one centroid. The rppd loads sit above the row, and the emitter and output lines run on
Metal4 beside it. The band capacitors of each output form one bank, and the two banks
stand one above the other over the core. In a bank the capacitors stand in a row, the switches
and bleeders below them and the bank's band, rail and vss lines below those. A bit's bottom plate
comes down a via stack from its Metal5 plate to its switch, and the output reaches the bank's
TopMetal1 plate through one stack at the bank's end. The fixed load of each output stands at the
other end of its bank.

Supplies, tail lines and band lines run as loops on Metal4 around the ring, each tile drawing a
quarter of every loop. Each tail line has a vss line on either side, because the tail lines are
high-impedance gate lines and a band line steps by 1.2 V (see the design log). Ports are labelled
on these loops and on the output lines of stages 1 and 3.

.. list-table:: Drawn ring, from its extraction
   :header-rows: 1

   * - Item
     - Value
   * - size
     - 136.8 x 136.8 um (18714 um2)
   * - wiring on each output
     - 19.5 to 21.4 fF, of which 4.3 fF between the outputs of a stage
   * - wiring on each band input
     - about 0.24 pF, plus 0.3 pF of switch gates
   * - wiring on each tail line
     - 0.18 pF, mostly to the vss shields
   * - DRC and LVS
     - no errors in the kit's deck, netlists match (``signoff run signoff/ring.toml``)

Drive each band input from a buffer that settles 0.55 pF within a nanosecond (a sg13g2_buf_8 does)
if you change bands faster than the band search does.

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
rppd, and the band code through kit buffers. Run it with::

    signoff sim signoff/pll.toml ring --corner tt

The bench runs independent decks as separate ngspice processes, up to four at a time, each in its own
folder below the run folder. Every deck takes its time step as 1/50 of the shortest ring period
it holds, and never more than 15 ps, because the divider's latches switch faster than the
slowest bands cycle.

.. list-table:: Decks of the ring bench
   :header-rows: 1

   * - Deck
     - Conditions
     - Used for
   * - ``ring_probe_fast``, ``ring_probe_slow``
     - band 0 at V_hi and band 31 at V_lo, each band then at 1.2 V and 0 V
     - frequency estimate for every band, latch check
   * - ``ring_bands_0_7`` to ``ring_bands_24_31``
     - eight bands each at V_lo, V_mid and V_hi
     - coverage, overlap, band choice, chord gain, swing
   * - ``ring_slope_N``
     - output band N at V_mid and V_mid plus or minus 0.1 V, each plus or minus 25 mV
     - local gain
   * - ``ring_cold``, ``ring_hot``
     - the output bands and their neighbours at V_lo, V_mid and V_hi, at -40 C and 85 C
     - drift headroom, swing

The two probes run first. From them the bench estimates every band's frequency (period linear in
the band code, 0.36 of the frequency per volt of ``vctrl``) and sizes each window to 1.5 periods
(3 periods for the local gain) and each step, both with 10 % to spare. A window that runs faster
than its deck's step allows fails the bench. The frequency is taken from the zero crossings of
``o3p - o3n`` in each window.

The band decks hold ``vctrl`` at one level and step the band code through their eight bands, then
move to the next level. Each band step is given the time that its switched lines need: 0.5 ns when
only bit 0 changes, 0.7 ns when one or two of bits 0 to 2 change, and 1 ns otherwise
(``band_settle``). A large ``vctrl`` step needs about 4 ns (see the design log). The local gain is
the exception, because it needs about 0.02 %. Its decks hold one output band and raise ``vctrl`` in
equal 50 mV steps from 0.40 V, so that every level settles in the same way, and take the chord from
the band decks.

Nearest-band selection takes, among the bands whose window covers the target, the one whose
V_mid frequency is nearest. The temperature decks run the picked bands and their neighbours. At
the fast corner (-40 C) and the slow corner (85 C) the band decks serve for that end. If the band
picked at an end sits at the edge of the bands run, with the target beyond it, the bench runs the
next band at both ends as well, at most twice. Drift headroom is taken for every output in both
directions (band picked cold and run hot, and the reverse), less one count of the band search
(cnt_clk over 16 reference cycles).

The swing is the peak-to-peak of ``o1p`` and of ``o3p`` in each window. The bench reports the
smallest one at V_lo, V_mid or V_hi in any band that selection picks at the corner's temperature
or at either end, taken at every temperature run. ``pll_div4`` needs at least 1.5 times its own
sensitivity, which the divider bench measures.

The bench writes ``ring_table.csv`` (band, ``vctrl``, frequency in MHz) for every band at V_lo,
V_mid and V_hi, and bands 0 and 31 at 0 V and 1.2 V. The measurements are in
``benches/pllbench/ring.py`` and their tests in ``tests/test_ring_measures.py``.

.. list-table:: Figures of the ring bench
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - ``f_min_mhz``, ``f_max_mhz``
     - slowest band at V_lo, fastest band at V_hi
     - output_coverage_low, output_coverage_high
   * - ``overlap_min_pct``
     - smallest overlap of adjacent bands over the control window
     - band_overlap
   * - ``drift_headroom_pct``
     - drift headroom, worst output and direction
     - lock_over_temperature
   * - ``stopped_bands``
     - bands 0 and 31 that stop at 0 V or 1.2 V
     - ring_latch_free
   * - ``local_chord_ratio_min``, ``local_chord_ratio_max``
     - local over chord gain at V_mid and V_mid plus or minus 0.1 V
     - ring_gain_linearity_low, ring_gain_linearity_high
   * - ``band_N``, ``vctrl_N_v``, ``kv_N_mhz_per_v``
     - picked band, ``vctrl`` at the target and chord gain for each output
     -
   * - ``swing_min_v``
     - smallest single-ended swing in the bands that selection can pick
     -
   * - ``i_ring_ma``
     - rail current of ring and converter
     -
   * - ``retries``, ``cpu_s``
     - runs tried again after a time step too small, CPU seconds of the bench
     -

Results
-------

The figures below come from the ring bench on the extracted layout (``signoff sim
signoff/pll.toml ring --corner C`` with the drawn ring in place), each beside the schematic with
estimated wires and the 97 fF fixed load of the last CI run before the ring was drawn.

.. list-table:: Ring bench at each corner, extracted layout against schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - ``f_min_mhz``
     - 872.4 (865.0)
     - 737.5 (730.7)
     - 1037.6 (1029.8)
     - at most 1152
   * - ``f_max_mhz``
     - 2350.8 (2400.1)
     - 1957.8 (1983.5)
     - 2883.3 (2969.6)
     - at least 1536
   * - ``overlap_min_pct``
     - 72.8 (73.7)
     - 67.2 (68.8)
     - 79.7 (80.1)
     - at least 15
   * - ``drift_headroom_pct``
     - 5.65 (4.20)
     - 4.22 (3.09)
     - 5.70 (4.05)
     - at least 0
   * - ``stopped_bands``
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - at most 0
   * - ``local_chord_ratio_min``, ``_max``
     - 0.989, 1.015
     - 0.983, 1.016
     - 0.972, 1.030
     - 0.9 to 1.1
   * - output bands for 1152, 1344, 1536 MHz
     - 21, 15, 10 (21, 15, 11)
     - 14, 9, 5 (14, 9, 5)
     - 31, 23, 17 (31, 23, 18)
     -
   * - Kv, chord (MHz/V)
     - 421, 488, 551
     - 355, 401, 454
     - 537, 629, 712
     -
   * - ``swing_min_v``
     - 0.287
     - 0.275
     - 0.298
     -
   * - ``i_ring_ma``
     - 4.446
     - 4.556
     - 4.138
     -
   * - ``cpu_s``
     - 791
     - 660
     - 817
     - 720

Schematic figures are in parentheses. The drawn ring runs within 3 % of the schematic at every
corner, because the fixed load was cut from 97 to 88 fF to make room for the 20 fF of wiring.
The extracted ring's chord gain is within 2.5 % of the schematic's in every output band, so the
filter and the trim constant were kept, and the model and loop benches were run again on the
extraction (see the loop model's note). The drift headroom grew by 1.1 to 1.7 points. Why it
grew was not traced.

Impulse sensitivity
-------------------

The model bench kicks the extracted ring's output o1p with 2 fC at sixteen phases of the cycle,
in the band and at the lock voltage of N = 32, and reads each kick's time step from the zero
crossings a cycle later (see the loop model's Random jitter estimate). The rms over the cycle is
0.60 ps/fC at tt, 0.59 at slow and 0.66 at fast, and the largest step 1.29 ps/fC at tt. The same
run steps small currents into the tail lines and the rail: the ring moves by 2.43 GHz/V on
tail_a, -3.74 GHz/V on tail_b and -5 MHz/V on the rail itself at tt. Noise on the tail lines,
through these gains, sets most of the random jitter estimate.

Open issues
-----------

* The fast corner fits its 12 CPU minutes only with the revised divider, and then by about 5 %.
  The CPU times were taken on a loaded machine.
* ``ring_latch_free`` covers bands 0 and 31 only, the two ends of the table.
* No bench checks the thin-oxide voltages yet. The bleeders have one size for every bit, so
  the MSB plate (130 fF) may rise further than the LSB plate during a fast rail ramp.
* ``V_mid`` comes from a divider on the rail, so rail noise reaches the tuning at about a third
  of Kv on top of the ring's own rail sensitivity. The supply bench measures the period jitter
  that ripple on vdd33 causes through every path at once (see the bias cell's note), but neither
  path has been measured alone on the drawn ring.
* The drawn ring's outputs of stages 1 and 3 are labelled where the stages meet, inside the
  block. The level above reaches them there, and no bench holds that wiring yet.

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
   balanced point, so the bench does without ``.ic``. The earlier bench also ran every deck with
   a 1 TOhm shunt on every node (``.option rshunt``). The present decks run without it, and none
   of the runs above failed in the operating point.

Settling of the local-gain steps
   The first tt run read a local-over-chord ratio of 0.876 on the first step after each band
   change, because ``vctrl`` behind 430 Ohm and 2.7 pF had not settled within 3 ns. The source
   was then cut to 180 Ohm and the settle raised to 3.5 ns. The present bench also leaves out
   the loop filter's 2.5 pF, so ``vctrl`` itself settles in well under 0.1 ns.

Time step too small at the fast corner
   Decks with the ring at a 13 ps step stopped with a time step too small at the fast corner,
   each time in another npn13G2 (design review DR-15). The cause is in the first stage of
   ``pll_div4``, whose latches run 0.4 mA into 750 Ohm. The ring and V-to-I on an ideal rail
   and ideal bias currents ran 60 ns at 13 ps without a rejected step, and 40 ns with the output
   converter added. With ``pll_div4`` added instead they stopped at 2.4 ns. The whole deck (bias
   cell, regulator, V-to-I, ring, divider and converters, band 18) stopped after 0.8 to 8.9 ns in
   four runs at fast. With the revised divider (latches at 0.1 mA into 2.8 kOhm) it ran four
   times 30 ns at 13 ps and twice 30 ns at 16 ps without a rejected step, and began to reject
   steps, without stopping, at 20 ps. With the divider of this revision the fast corner needs
   8 ps, and at tt decks stopped at steps from 10.9 ps (at -40 C) to 15 ps. The npn13G2
   self-heating turns a Newton failure into an abort. At the first failure ngspice reports "The
   temperature limiting function received NaN", and the shorter steps that follow all fail as
   well, down to the smallest step, most likely because ngspice starts each from the failed
   iterate. The instance it names is only the first one whose check fails, often the bias
   cell's Q1, whose nodes did not move at all. With self-heating switched off, for diagnosis
   only, the decks recovered from their rejected steps instead (15 in 40 ns for the ring and
   divider, 72 in 80 ns for the whole deck). Other values of ``abstol``, ``reltol``, ``chgtol`` or
   ``trtol``, ``itl4=40``, Gear integration and added thermal capacitance did not help. Source
   breakpoints play no part, since decks with every source held constant failed in the same way.
   The fix is the revised divider. The bench caps its step at 15 ps and counts every run that
   is tried again in ``retries``.

Band steps read before they settled
   A band step moves the ring's phase, and the first period after it ran 1.4 % off in a test at tt.
   The earlier bench started each window 0.5 ns after the step, which read some of that period. The
   windows then started 1 ns after every band step, where the error is about 0.1 %. On the
   waveforms of the CI run at commit c16edd6 (extracted ring, every corner), windows moved earlier
   kept their frequency within the measure's own scatter (0.02 to 0.06 % rms over 105 to 132 band
   steps a corner) from 0.5 ns after a step of bit 0 alone and from 0.7 ns after any other step of
   one or two of bits 0 to 2. A step of three or more bits, or one that moves bit 3 or 4, read up
   to 1.1 % high at 0.5 ns and still 0.04 to 0.07 % high on average at 0.7 ns. The bench now waits
   by the bits that change.

Slow recovery after a vctrl step
   After a 0.225 V step of ``vctrl`` the frequency was 1 % off at 1.5 ns, 0.4 % at 2.8 ns and
   0.05 % at 5 ns. The step kicks the V-to-I's V_mid reference (0.6 pF on its rail divider), which
   recovers over about 10 ns, and the HBTs' self-heating follows the new current split. Holding
   each band once and stepping ``vctrl`` through V_lo, V_mid and V_hi would have cost about 4 ns
   more per band than sweeping the bands at a held ``vctrl``, and read less exactly. The band
   decks therefore hold ``vctrl``.

Local gain from swept bands
   With the three output bands swept at each ``vctrl`` level, the differences between adjacent
   levels scattered by about 1 MHz, 4 % of a 50 mV step, because every band step disturbs the
   ring at a different phase. With one band held and ``vctrl`` raised in equal steps they fall
   smoothly. The local-gain decks therefore hold the band, and settle 3 ns on each level.

Candidate bands at the temperature ends
   With the revised bias cell, the band picked for 1152 MHz at -40 C moved to the edge of the
   picked band and its two neighbours, with the target beyond it, so the next band could have
   been nearer. The bench then runs that next band at both ends.

CPU time of the bench
   The earlier bench ran every band at five levels in one transient at 8 ps, the local gain and
   both temperature ends in three more, one after another, and took 1225 s (tt), 1365 s (slow)
   and 2637 s (fast) of CPU in CI against 12 minutes (design review DR-14). The fast corner's
   runs were each tried again after a time step too small. The present bench runs only the
   conditions its rows need, in decks side by side with steps from their own frequencies (5 to
   15 ps), and took 712 s, 384 s and 887 s with the divider of this revision, of which 5 and 11
   runs were tried again at tt and fast, and 484 s, 538 s and 684 s without any retry with the
   revised divider.

   In the CI run at commit c16edd6 the bench took 1070 s (tt), 936 s (slow) and 1137 s (fast)
   under full load against 12 minutes. Each band step now waits by the bits it changes (see
   above), and the probes take their steps from bounds of 3.5 and 1.6 GHz instead of 4 and
   1.75 GHz. This cut the time points of every deck together from 51333 to 46251 at tt and from
   46677 to 41826 at fast (``No. of Data Rows`` in the decks' logs). On a shared machine whose
   load changed between the runs, ``signoff sim signoff/pll.toml ring`` gave 855 s before and
   873 s after at tt, and 827 s after at fast, with the ring extracted. An 8 ns piece of the slow
   probe at tt rejected no time point and took 3.5 Newton iterations a point (``rusage``), so
   solver options have little to cut. The rest of the time goes to the 5 ns start of each deck,
   the 4 ns after each ``vctrl`` step and the windows, and the bench is still over its 12 minutes
   in CI.
