# SG13G2 clock-multiplying PLL

This is hard IP for IHP SG13G2: an integer-N charge-pump PLL that multiplies a 48 MHz reference by 24, 28 or 32 to 1.152, 1.344 or 1.536 GHz for the chip's clock tree. A four-stage npn13G2 CML ring runs at the output frequency on its own 1.8 V rail. That rail is made from 3.3 V by an sg13_hv nMOS source follower whose gate is held on a cap_cmim and refreshed from the bias cell for 3 ns once per reference cycle, on the reference's falling edge, so between refreshes the rail is isolated from the bias cell and from the 3.3 V supply. The loop closes through a CML divide-by-4, a CML-to-CMOS converter and a CMOS divide-by-6/7/8. Supplies are 3.3 V and 1.2 V, each ±5 %, over -40 to 85 °C.

```
 ref 48 MHz ──► pll_pfd ──up/dn──► pll_pump ──► pll_filter ──vctrl──► pll_vtoi ──tails──► pll_ring ──► pll_cml2cmos ──► pll_outbuf ──► clock tree
                  ▲  early, late, ref_lost                                                 │  band
                  │                                                                        ▼
               div_clk ◄── pll_divm (÷6/7/8) ◄── cnt_clk ◄── pll_cml2cmos ◄── pll_div4 (÷4) ◄┘
 3.3 V ──► pll_bias (ΔVbe) ──► currents, gate setpoint ──► pll_reg (refreshed follower) ──► 1.8 V rail of ring and ÷4
```

The controller `pll_ctrl` (`rtl/`, SystemVerilog) starts the bias cell and the regulator, searches the band, trims the pump to the measured ring gain, and watches lock and the reference. Its registers and sequences are in `doc/blocks/controller.rst`. The transistor benches drive the codes that the controller would leave as static levels through kit buffers. The controller itself runs inside the event-driven C++ loop model (`model/`, described in `doc/blocks/model.rst`), which takes its parameters from block simulations at each corner.

## Results

Every figure below is from a schematic with estimated wire loads (no block is drawn yet). Model rows come from the C++ loop model with parameters that the same bench measured on the schematic at that corner. Unless a cell says otherwise, each figure is from the CI run of `signoff run signoff/pll.toml` on the commit that added the open-item list of the slow corner's loop rows. The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

In that CI run the model and loop benches stopped at tt, because a coarse DC sweep of the pump found a solution with the down current off at code 2. The sweep now steps in 25 mV, and the tt figures of the model bench are from `signoff sim signoff/pll.toml model --corner tt` after that change. The loop bench's figures at tt in the table are those its CI run printed before it stopped.

| Row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| output_coverage_low | ring: slowest band at 0.35 V (MHz) | 865.0 | 730.6 | 1029.8 | at most 1152 |
| output_coverage_high | ring: fastest band at 0.80 V (MHz) | 2400.2 | 1983.8 | 2969.9 | at least 1536 |
| band_overlap | ring: smallest overlap of adjacent bands (%) | 73.8 | 69.0 | 80.1 | at least 15 |
| lock_over_temperature | ring: drift headroom (%) | 4.19 | 2.94 | 4.05 | at least 0 |
| cold_lock | model: regulator start to lock, worst N (us) | 9.292 (N = 32) | 9.125 (N = 24) | 9.125 (N = 32) | at most 12 |
| relock | model: relock after a 2 us dropout, worst N (us) | 1.833 | missed: 2.208, and no relock near V_lo | 1.729 | at most 2 |
| relock_codes_held | model: codes changed over the dropout | 0 | no figure | 0 | 0 |
| bandwidth_min, bandwidth_max | model: closed-loop bandwidth over N (MHz) | 2.149 to 2.313 | 2.423 to 2.508 | 2.065 to 2.229 | 1.5 to 3.5 |
| phase_margin | model: lowest over N (deg) | 57.56 | 56.53 | 56.90 | at least 50 |
| lock_transistors_typical, lock_transistors | loop, settling run: lock time from the preset (ns) | 1319.7 | missed: no lock (final mean 128.5 ps) | 965.5 | at most 1500 |
| own: loop_transistor_count, loop_transistor_correction | loop, transistor run: miscounted edges, moves against the error (3) | 0, 0 | no figure | 0, 0 | 0, 0 |
| model_agreement | loop: model against the transistor and settling runs (%) (3) | 5.46 | no figure | 11.53 | at most 20 |
| power | loop, transistor run: both supplies, N = 32 (mW) (3) | 20.65 | | | at most 32 |
| logic_bench, logic_cases | logic: failed checks, cases | 0, 17 | | | 0, at least 7 |
| logic_reset | logic: outputs unknown after reset (Icarus) | 0 | | | 0 |
| own: ring_latch_free | ring: bands that stop at vctrl 0 V or 1.2 V | 0 | 0 | 0 | 0 |
| own: ring_gain_linearity | ring: local over chord gain near V_mid | 0.977 to 1.021 | 0.979 to 1.013 | 0.970 to 1.027 | 0.9 to 1.1 |
| own: detector_lock_flags, detector_offset_flags | detector: wrong or missed lock-window flags | 0 | 0 | 0 | 0 |
| own: detector_timeout_high, _low | detector: reference stopped to ref_lost (ns) | 20.2, 20.3 | 24.8, 24.9 | 16.3, 16.4 | at most 31.25 |
| own: detector_timeout_duty | detector: ref_lost rises with a running reference at 40/60 and 60/40 duty (2) | 0 | 0 | 0 | 0 |
| own: regulator_gate_headroom | regulator: vdd33 less the follower gate (V) | 0.658 | 0.450 | 0.865 | at least 0.3 |
| own: regulator_rail_error | regulator: rail against 1.8 V (%) | 0.15 | 0.32 | 0.83 | at most 5 |
| own: pump_match | pump: up and down mismatch over 0.35 to 0.80 V (%) | 0.81 | 1.64 | 0.79 | at most 4 |
| own: divider_count | divider: miscounted edges over N = 24, 28, 32 at both window ends (1) | 0 | 0 | 0 | 0 |
| own: divider_sensitivity | divider: ring swing over the smallest swing that div4 divides (1) | 2.48 | 3.30 | 1.98 | at least 1.5 |
| own: divider_restart | divider: restart error over M = 6, 7, 8 (cnt_clk periods) (1) | 0.75 | 0.31 | 0.77 | at most 1 |
| own: divider_lv_stress | divider: largest voltage on a thin-oxide device (V) (1) | 1.237 | 1.238 | 1.297 | at most 1.32 |
| own: loop_static_error | loop, settling run: static phase error (ps) | 61 (pulsed pump balance) | missed: 128.5 | 19.4 | at most 30 |

(1) From `signoff sim signoff/pll.toml divider` at each corner after the divider bench's last change, which judges each stage of `pll_div4` against its own input while the swing falls. Those runs needed no retry, where the CI run's older bench retried once at tt and twice at slow. At slow with -40 C the same bench gives a margin of 2.71 and no miscount.

(2) From `signoff sim signoff/pll.toml detector` at each corner after the duty case was added, after the CI run.

The ring's smallest single-ended swing in the bands that selection can pick is 0.287 V (tt), 0.275 V (slow) and 0.298 V (fast) in the ring bench. The slow corner's loop rows are missed, because the static phase error there (design review DR-20) puts the settling run's final mean beyond the lock definition's 100 ps, and the loop bench then stops without its other figures. (3) At tt the CI run's loop bench stopped on the pump glitch after its settling and transistor runs. The tt figures of these rows are from `signoff sim signoff/pll.toml loop --corner tt` after the pump sweep was made finer, which met every loop row at tt except loop_static_error (59.5 ps) and needed one retry in its transistor run. Random jitter, spurs and supply-ripple jitter are not estimated yet.

Plots: `doc/plots/ring_tuning.png` (tuning curves of every band at tt) and `doc/plots/lock_transient.png` (phase error per reference cycle, control voltage, and the refresh pulses on the follower's gate at tt). Both are generated by `scripts/plots.py` from the runs named in their titles.

## Running it

Set up the tools once, then run the closed loop at the typical corner (the main job):

```
make setup
make loop
```

`make loop` runs `signoff sim signoff/pll.toml loop --corner tt`. It picks the band for N = 32 at that corner, computes the pump code from the measured gain, presets the codes and the control voltage, steps the reference phase by 1 ns and prints the lock time and the power. Run the tests with:

```
make test
```

Other targets: `make ring` (every band of the ring), `make bench BENCH=detector` (any bench by name, at `CORNER=tt` unless you give another), `make lint` (Verilator and Yosys read the controller), `make model` (the loop model with the Verilated controller), `make logic` (the controller's self-checking bench around the model and its Icarus reset test), `make signoff` (the whole sign-off), `make plots`.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK in `$PDK_ROOT` | device models and standard cells |
| ngspice 45 with OSDI | every simulation |
| Python 3 with NumPy | benches and measurements |
| pytest | unit tests of the measurements |
| Verilator 5, g++ | the controller inside the C++ loop model, and its lint |
| Icarus Verilog | the controller's reset test |
| Yosys with read_slang | the controller's synthesis check |
| signoff | the project's sign-off: it runs every bench at every corner and holds each figure to the specification |
| matplotlib | plots only, not needed by CI |

`signoff run signoff/pll.toml` ends with one line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is what this release reaches.

## Where things are

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `pll_core.spice`, which only instantiates them |
| `rtl/` | the controller `pll_ctrl`, one SystemVerilog module a file |
| `model/` | the event-driven C++ loop model around the Verilated controller, and the logic bench's cases |
| `benches/` | benches that signoff runs, one Python script each, `pllbench/`, their shared runner and measurements, and `logic/`, the controller's Icarus reset test |
| `benches/dev/` | development decks: the loop with behavioural blocks and the swap to transistors |
| `signoff/` | the configuration, the locked specification limits and the pending list |
| `tests/` | unit tests of every measurement; `cases/`, `fixtures/` and `faults/` hold inputs the project writes, files from elsewhere and planted-fault patches |
| `doc/` | design review, design log, block notes and plots |
| `.ci/run` | the CI script: set-up, unit tests, then `signoff run` on every configuration |
