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

Every figure below is from a schematic with estimated wire loads (no block is drawn yet). The run is named beside each figure: `signoff sim signoff/pll.toml BENCH --corner CORNER`, or the whole `signoff run`. The specification's rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

Figures from `signoff run signoff/pll.toml` in CI; each row names its bench. "Own" rows are the project's checks of the design review's findings.

| Row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| output_coverage_low | ring: slowest band at 0.35 V (MHz) | 867.8 | 733.0 | 1032.7 | at most 1152 |
| output_coverage_high | ring: fastest band at 0.80 V (MHz) | 2406.7 | 1992.2 | 2975.0 | at least 1536 |
| band_overlap | ring: smallest overlap of adjacent bands (%) | 73.5 | 69.3 | 80.0 | at least 15 |
| lock_over_temperature | ring: drift headroom (%) | 4.19 | 3.33 | 4.40 | at least 0 |
| lock_transistors_typical, lock_transistors | loop, settling run: lock time after a 1 ns step (ns) | 1047.1 | 1109.7 | missed: no figure (settling run alone 984.6) | at most 1500 |
| power | loop, transistor run: both supplies, N = 32 (mW) | 24.06 | | | at most 32 |
| own: loop_transistor_count | loop, transistor run: reference less divider edges over ten cycles | 0 | 0 | 16 (missed) | 0 |
| own: loop_transistor_correction | loop, transistor run: control voltage moved against the error | 0 | 0 | 1 (missed) | 0 |
| own: ring_latch_free | ring: bands that stop at vctrl 0 V or 1.2 V | 0 | 0 | 0 | 0 |
| own: ring_gain_linearity | ring: local over chord gain near V_mid | 0.956 to 1.011 | 0.931 to 1.016 | 0.950 to 1.028 | 0.9 to 1.1 |
| own: detector_lock_flags, detector_offset_flags | detector: wrong or missed lock-window flags | 0 | 0 | 0 | 0 |
| own: detector_timeout_high, _low | detector: reference stopped to ref_lost (ns) | 20.2, 20.3 | 24.8, 24.9 | 16.3, 16.4 | at most 31.25 |
| own: regulator_gate_headroom | regulator: vdd33 less the follower gate (V) | 0.658 | 0.450 | 0.865 | at least 0.3 |
| own: regulator_rail_error | regulator: rail against 1.8 V (%) | 0.15 | 0.31 | 0.83 | at most 5 |
| own: pump_match | pump: up and down mismatch over 0.35 to 0.80 V (%) | 0.81 | 1.64 | 0.79 | at most 4 |
| own: divider_lv_stress | divider: largest voltage on a thin-oxide device (V) | 1.239 | 1.190 | 1.298 | at most 1.32 |

At tt the loop bench picks band 11 and pump code 18 for N = 32 and presets the control voltage to 0.599 V. The settling run ends with a static phase error of 52.3 ps. The whole transistor loop would need about 161 CPU minutes for 2 us (estimate printed by the loop bench from its ten-cycle run), so the bench uses the two-run form: the settling run has the ring and dividers as one behavioural oscillator fitted at the bench's corner, and the transistor run holds every block on transistors for ten reference cycles. Random jitter, spurs and supply-ripple jitter are not estimated yet.

The loop is not yet locked on transistors at the fast corner. There the whole-transistor deck's div_clk runs at about 144 MHz (a 7 ns period) already before the pump starts, so the ten-cycle run miscounts and the control voltage runs the wrong way. The loop bench then prints no lock time for that corner, although its settling run, with the ring and dividers behavioural, locks in 984.6 ns. The cause in the divider chain is not found yet, and the three rows stand in `signoff/pending`. The last CI run ended `SIGNOFF FAIL` only on the two project rows of that miss, which were not listed then; they are listed now.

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
