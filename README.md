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

The ring is drawn (`layout/pll_ring.py`), and every bench that holds it simulates its extraction. The ring, divider, supply, spur, model and loop figures below therefore come from the extracted ring with the other blocks as schematics with estimated wire loads. The detector, pump and regulator figures come from schematics alone, the logic figures from the controller's RTL and the flow figures from its routed layout. Model rows come from the C++ loop model with parameters that the same bench measured at that corner. Every figure in the table is from the CI run of 8384f33 (`.ci/run` on a clean clone with an empty HOME), which took 1573 s with no deck run twice. In that run `signoff run signoff/pll.toml` ended SIGNOFF OPEN, with 46 of its 48 spec items passed in 1242 s and all three planted faults caught in 302 s. The two open rows are pump_pulsed_match and pump_static_error. `signoff run signoff/ring.toml` ended SIGNOFF PASS, with no DRC error, an LVS match, its spec row met and its layout fault caught. The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`. A later CI run on a clean clone of 6350ba5, whose benches share their library but write the same decks, took 2298 s beside other simulations on the machine and ended with the same verdicts and the same pump figures. A fourth and a fifth pump design were measured and not taken (Design log, section "Fourth pump design: steering that does not follow vctrl"). On a clean clone of 306bb10, `signoff run signoff/ring.toml --release` ended SIGNOFF PASS and `signoff run signoff/pll.toml --release` ended SIGNOFF FAIL on the two pump rows alone.

The power-up change that followed gives rail_ok a threshold from a copy of the setpoint current (a new port `iref_ok` between `pll_bias` and `pll_reg`), adds the `powerup` bench with the rows rail_ok_supply_ramp, rail_ok_bias_restart and rail_ok_reg_restart, lowers out_en two reference cycles before the controller moves a code, with the `gating` bench and its row output_gate_period, and lets the loop model ramp vdd33. A first CI run on a clean clone of dc19d30 failed, because the V-to-I input deck of the model and loop benches lost its operating point at slow in every retry. Commit 200cc50 starts that deck with the rail and the follower's gate near their levels. The CI run on a clean clone of d334d68 (empty HOME, a copy of shared beside it) then took 2281 s and ended SIGNOFF OPEN for the PLL, with 50 of its 52 spec items passed in 1596 s and all three planted faults caught in 649 s, and SIGNOFF PASS for the ring. The two open rows are still pump_pulsed_match and pump_static_error. In that run the model bench's cold lock was 10.08, 10.73 and 9.583 µs (tt, slow, fast) against 12 µs, rail_ok came 1004, 1449 and 675 ns after the enables, the powerup rows read 0.969, 0.983 and 0.956 for the ramp (limit 0.95), and the gating row read 0.9995, 0.9996 and 0.9995 (limit 0.95). The random jitter estimate at fast rose to 6.317 ps, which still meets 8 ps and misses the 6 ps stretch row, which gates nothing. The figures in the table above are still those of 8384f33.

| Row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| ring_reach_drawn (ring's configuration) | ring alone: fastest band at 0.80 V, extracted (MHz) | 2361.5 | 1967.0 | 2897.2 | at least 1536 |
| DRC, LVS (ring's configuration) | kit's DRC deck; Magic and netgen against `spice/pll_ring.spice` | 0 errors, match | | | |
| output_coverage_low | ring: slowest band at 0.35 V (MHz) | 876.6 | 740.9 | 1042.7 | at most 1152 |
| output_coverage_high | ring: fastest band at 0.80 V (MHz) | 2365.0 | 1973.0 | 2899.7 | at least 1536 |
| band_overlap | ring: smallest overlap of adjacent bands (%) | 72.4 | 67.2 | 79.3 | at least 15 |
| lock_over_temperature | ring: drift headroom (%) | 4.41 | 4.78 | 4.16 | at least 0 |
| supply_ripple_jitter | supply: period jitter, peak-to-peak, 30 mV of 10 MHz on vdd33 (ps) | 0.173 | 0.151 | 0.226 | at most 1.5 |
| cold_lock | model: regulator start to lock, worst N (us) | 9.500 | 9.812 | 9.167 | at most 12 |
| relock | model: relock after a 2 us dropout, worst N, the DR-6 case near V_lo included (us) | 1.646 | 1.812 | 1.667 | at most 2 |
| relock_codes_held | model: codes changed over the dropout | 0 | 0 | 0 | 0 |
| bandwidth_min, bandwidth_max | model: closed-loop bandwidth over N (MHz) | 2.081 to 2.188 | 2.121 to 2.241 | 2.092 to 2.252 | 1.5 to 3.5 |
| phase_margin | model: lowest over N (deg) | 57.16 | 58.22 | 55.00 | at least 50 |
| random_jitter (estimate) | model: rms jitter 10 kHz to 20 MHz, worst N, estimated in lock from the ring's impulse sensitivity and `.noise` of every device, each N at its own band (ps) | 6.08 | 5.85 | 6.16 | at most 8 (stretch 6, met at slow only) |
| reference_spur, reference_spur_mismatch | spur: worst sideband over harmonics 1 to 5 and V_lo, V_mid, V_hi (dBc); eight mismatch samples at tt -68.55 to -65.88 | -66.56 | -64.50 | -69.12 | at most -35 |
| lock_transistors_typical, lock_transistors | loop, settling run: lock time from the preset (ns) | 923.9 | 1236.4 | 1194.7 | at most 1500 |
| own: loop_transistor_count, loop_transistor_correction | loop, transistor run: miscounted edges, moves against the error | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_agreement | loop: model against the transistor and settling runs (%) | 9.82 | 5.12 | 9.25 | at most 20 |
| power | loop, transistor run: both supplies, N = 32 (mW) | 26.77 | | | at most 32 (tt) |
| own: loop_static_error | loop, settling run: static phase error at the lock point of N = 32 (ps) | 2.4 | 2.3 | 7.4 | at most 30 |
| logic_bench, logic_cases | logic: failed checks, cases | 0, 17 | | | 0, at least 7 |
| logic_reset | logic: outputs unknown after reset (Icarus) | 0 | | | 0 |
| logic_route | flow: detailed-route violations of the routed controller | 0 | | | 0 |
| logic_setup_slow, logic_hold_slow | flow: worst setup and hold slack at the slow Liberty corner, 5 % derate (ns) | | 0.2734, 0.2220 | | at least 0 |
| logic_setup_fast, logic_hold_fast | flow: worst setup and hold slack at the fast Liberty corner, 5 % derate (ns) | | | 0.9875, 0.0636 | at least 0 |
| own: ring_latch_free | ring: bands that stop at vctrl 0 V or 1.2 V | 0 | 0 | 0 | 0 |
| own: ring_gain_linearity | ring: local over chord gain near V_mid | 0.969 to 1.021 | 0.949 to 1.023 | 0.962 to 1.034 | 0.9 to 1.1 |
| own: detector_lock_flags, detector_offset_flags | detector: wrong or missed lock-window flags | 0 | 0 | 0 | 0 |
| own: detector_timeout_high, _low | detector: reference stopped to ref_lost (ns) | 20.57, 20.72 | 25.26, 25.50 | 16.55, 16.68 | at most 31.25 |
| own: detector_timeout_duty | detector: ref_lost rises with a running reference at 40/60 and 60/40 duty | 0 | 0 | 0 | 0 |
| own: detector_reset_delay | detector: reset NAND to the flip-flops' clear, shortest (ps) | 300.7 | 438.1 | 230.1 | at least 150 |
| own: regulator_gate_headroom | regulator: vdd33 less the follower gate (V) | 0.659 | 0.458 | 0.865 | at least 0.3 |
| own: regulator_rail_error | regulator: rail against 1.8 V (%) | 1.39 | 2.36 | 0.54 | at most 5 |
| own: pump_match | pump: DC up and down mismatch over 0.35 to 0.80 V (%) | 0.84 | 1.45 | 0.89 | at most 4 |
| own: pump_off_leakage | pump_leakage: leakage into vctrl and vc1 with the pump off, 85 °C and both supplies 5 % low at the corner's process (nA) | 6.685 | 6.155 | 6.775 | at most 10 |
| own: pump_pulsed_match | pump driven by pll_pfd into the filter: up and down mismatch, worst of V_lo, V_mid, V_hi (%) | 6.288 | 9.8 | 2.207 | at most 5, not met |
| own: pump_static_error | pump driven by pll_pfd into the filter: offset at which the charge balances, worst of V_lo, V_mid, V_hi (ps) | 54.90 | 11.67 | 61.07 | at most 30, not met |
| own: divider_count | divider: miscounted edges over N = 24, 28, 32 at both window ends | 0 | 0 | 0 | 0 |
| own: divider_sensitivity | divider: ring swing over the smallest swing that div4 divides | 2.58 | 3.37 | 2.03 | at least 1.5 |
| own: divider_restart | divider: restart error over M = 6, 7, 8 (cnt_clk periods) | 0.175 | 0.329 | 0.828 | at most 1 |
| own: divider_lv_stress | divider: largest voltage on a thin-oxide device (V) | 1.237 | 1.226 | 1.298 | at most 1.32 |

The ring's smallest single-ended swing in the bands that selection can pick is 0.283 V (tt), 0.271 V (slow) and 0.294 V (fast), and the supply bench's floor, the same run without ripple, is 0.108 ps (tt), 0.132 ps (slow) and 0.123 ps (fast). The note Ring oscillator and V-to-I converter, section Results, compares the extracted ring with its schematic in `signoff sim` runs made when the ring was drawn. There the extracted ring ran within 3 % of the schematic at every corner, because the fixed load on each output was cut from 97 to 88 fF to make room for the 20 fF of wiring that the drawing adds. The band set, the tail current and the divider's drive were left unchanged.

The random jitter estimate meets 8 ps with more than 20 % margin at every corner, and the stretch row's 6 ps at slow only. It is taken in lock, each N at its own band, trim and lock voltage, and its worst ratio is N = 24 at every corner. About half of it is now the ring's own stages and a sixth the V-to-I converter's tail-line diodes. Before the low-noise tail lines it was 10 to 11 ps, with the tail lines' diodes, the split pair and the bias cell's ring reference first (see the design log, Random jitter in lock, and the note Loop model). The reference spur is worst at V_lo and the first harmonic at every corner, and the note Reference spur describes its bench.

The pump's leakage is met because the released force source's header is now pulled to vss. Before that change, `make crossings` on the circuits of 598ce59 measured 106.1 nA with the pump off at the fast process, 85 °C and both supplies 5 % low. The pulse decks drive the pump from pll_pfd into the loop filter at V_lo, V_mid and V_hi. The worst mismatch is at V_lo at tt and at V_hi at slow and fast, and the worst balance offset is at V_hi at tt and fast and at V_lo at slow. Both come from the up and down switches, whose turn-on thresholds follow vctrl in opposite directions. The two rows stay open after three recorded attempts (Design log, section "Pulsed pump current at the ends of the window").

The flow rows come from the flow bench of the same run. The kit's stock flow took the controller from RTL to a routed layout, and the routed database was timed with the parasitics that OpenRCX extracted, one Liberty corner at a time, with cnt_clk at 660 MHz and ref_clk at 48 MHz (see the note Controller, section "Place and route"). The bench used 292 CPU seconds. The picture of the routed layout is `doc/plots/pll_ctrl_layout.png`, drawn by `scripts/layout_png.py` (`make flow-plot`) from an earlier run of the flow that gave the same figures.

Plots: `doc/plots/ring_tuning.png` (tuning curves of every band at tt), `doc/plots/lock_transient.png` (phase error per reference cycle and control voltage of the settling run at tt), `doc/plots/model_lock.png` (cold lock and relock after a 2 us dropout in the loop model at tt, N = 32) and `doc/plots/phase_noise.png` (phase noise by group, an estimate, at the worst N at tt, from the model bench, with its tables `doc/plots/phase_noise.csv` and `doc/plots/phase_noise_shares.csv`, the latter with each group's share and phase noise at 100 kHz and 1 MHz and the five largest devices). `scripts/plots.py` draws them from a run's files, and all four were drawn from the CI run of b542f71, which gave the same ring, loop and model figures as that of 8384f33. The SG13G2 clock PLL datasheet is the user guide for integrating the IP.

## Running it

Set up the tools once, then run the closed loop at the typical corner (the main job):

```
make setup
make loop
```

`make loop` draws the ring into `build/gds/pll_ring.gds` first, because the loop bench simulates its extraction, and then runs `signoff sim signoff/pll.toml loop --corner tt` through `scripts/sim.sh`. The bench builds the loop model, characterises the blocks at that corner, picks the band for N = 32, computes the pump code from the measured gain, presets the control voltage so that the ring starts about 1 % slow, and runs the ten-cycle transistor loop, the settling run and the loop model from that preset. It ends with the lock time, the static phase error, the power and the model's agreement with both runs, then each row's verdict.

Expect about 11 to 13 minutes on three cores. On a fresh clone of b542f71 with an empty HOME, on an 8-core machine that also ran a whole signoff run of the PLL at the time, `make loop` took 10 min 24 s (1118 CPU s in the bench). `make setup` took 5 s there because the machine had its packages already; on a new machine it installs them first. The bench's progress lines appear as they come, each after its bench and corner (`loop/tt | loop: ...`), because `signoff sim` itself prints only at the end. The settling and transistor runs leave it quiet for about 7 minutes. The whole log stays in `build/signoff/pll.sim.loop/spec/loop/tt/command.log`. Run the tests with:

```
make test
```

Other targets: `make ring` (every band of the ring), `make bench BENCH=detector` (any bench by name, at `CORNER=tt` unless you give another), `make lint` (Verilator and Yosys read the controller), `make model` (the loop model with the Verilated controller), `make logic` (the controller's self-checking bench around the model and its Icarus reset test), `make signoff` (the whole sign-off), `make plots`, `make layout` (the drawn ring's GDS in `build/gds`), `make layout-plot` (its picture), `make flow` (the controller through the kit's stock flow in `build/flow`, on one core) and `make flow-plot` (its picture). `make ring`, `make bench` and `make signoff` draw the ring first as `make loop` does, and `make ring` and `make bench` show their benches' progress lines in the same way.

`make plots` draws the datasheet's plots into `doc/plots` with matplotlib, which `make setup` installs. It simulates nothing: it reads the newest runs of the ring, loop and model benches at tt under `build/signoff`, so run `make ring`, `make loop` and `make bench BENCH=model` first. It builds the loop model first, for the model's traced lock.

`make crossings` runs each block's shortest bench once at the crossings of the corners that the specification's ranges allow (slow process at -40 °C, fast process at 85 °C with both supplies at -5 %, and passives against transistors), one bench at a time. It is not part of CI. Every simulator run of the benches takes one of the machine's cores from a shared set (`benches/pllbench/cores.py`), so you can run several instances side by side, as `doc/crossings.rst` shows, without loading the machine past its cores. It writes each run's figures and verdict to `build/crossings/results.json`, and `doc/crossings.rst` holds the results of its last run.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. The run fails unless the named row or check then fails.

| Fault | Slip | Caught by |
|---|---|---|
| `pump_reference_mirror` | the pump's reference diode drawn with two units instead of four, which doubles Icp | `bandwidth_max`, model bench |
| `detector_reset_gate` | the delay gate of the detector's reset left out | `detector_reset_delay`, detector bench |
| `logic_dropout_latch` | the latch of a reference dropout during calibration left out | `logic_bench`, logic bench |
| `ring_band_contact` | the gate contact of every bit-2 band switch left out of the drawn ring | LVS of `signoff/ring.toml` |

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
| KLayout with the kit's PCells | draws the ring from `layout/pll_ring.py`, and its picture |
| Magic and netgen | extraction and LVS of the drawn ring, run by signoff |
| OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` if unset), with its OpenROAD, Yosys and KLayout | the controller's place and route (`benches/flow.py`); its `make lvs` fails as installed and is not used |
| matplotlib | `make plots` only, not needed by CI; `make setup` installs it |

`signoff run signoff/pll.toml` ends with one line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is what this release reaches.

## Where things are

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `pll_core.spice`, which only instantiates them |
| `rtl/` | the controller `pll_ctrl`, one SystemVerilog module a file |
| `layout/` | the drawn ring's layout script |
| `model/` | the event-driven C++ loop model around the Verilated controller, and the logic bench's cases |
| `benches/` | benches that signoff runs, one Python script each, `pllbench/`, their shared runner and measurements, and `logic/`, the controller's Icarus reset test |
| `benches/dev/` | development decks: the loop with behavioural blocks and the swap to transistors |
| `signoff/` | the configurations (`pll.toml` for the PLL, `ring.toml` for the drawn ring alone), the locked specification limits and the pending list |
| `tests/` | unit tests of every measurement; `cases/`, `fixtures/` and `faults/` hold inputs the project writes, files from elsewhere and planted-fault patches |
| `doc/` | design review, design log, block notes, the crossings and plots |
| `.ci/run` | the CI script: set-up, unit tests, then `signoff run` on every configuration |
