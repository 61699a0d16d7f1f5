* Divide-by-6/7/8 with reference restart
.subckt pll_divm vdd vss clk ref sel0 sel1 sync out

* sync clears the arm flop and both synchroniser stages
* unit inverter, drives three reset pins
Xsyncinv sync_b sync vdd vss sg13g2_inv_1

* arm on the first ref rise after sync falls
* unit flop, ref edge is not timing critical
Xarm armed arm_n ref vdd sync_b vdd vss sg13g2_dfrbp_1

* bring armed into the clk domain
* two unit flops, the second resolves metastability of the first
Xsync1 sync1 sync1_n clk armed sync_b vdd vss sg13g2_dfrbp_1
Xsync2 run run_n clk sync1 sync_b vdd vss sg13g2_dfrbp_1

* shift counter, held at the preset while run is low
* Stages 0 to 2 store the inverted count bit (q0_n, q1_n, q2_n) and stage 3 the true bit,
* so that reset gives the preset q0 q1 q2 q3 = 1110, two states after the rise of q0.
* unit flops, fan-out of at most three
Xstage0 q0_n q0 clk d0 run vdd vss sg13g2_dfrbp_1
Xstage1 q1_n q1 clk q0_n run vdd vss sg13g2_dfrbp_1
Xstage2 q2_n q2 clk q1_n run vdd vss sg13g2_dfrbp_1
Xstage3 q3 q3_n clk q2 run vdd vss sg13g2_dfrbp_1

* decode the ratio, static
* unit gate, static select
Xsel6 ratio6 sel0 sel1 vdd vss sg13g2_nor2_1

* feedback, end of count
* count_end is the next q0 of a plain Johnson counter: not q2 for M = 6, not (q2 and q3)
* for M = 7, not q3 for M = 8.
* unit gates, two levels from q3 to meet 650 MHz at the fast corner
Xtail3 tail3 q3 ratio6 vdd vss sg13g2_or2_1
Xtail count_end q2 sel1 tail3 vdd vss sg13g2_o21ai_1

* feedback, illegal-state correction
* The gate forces a 0 into q0 whenever the state holds the pattern 01 in q0 q1 or q1 q2,
* so that every state falls into the main cycle within a few clk edges.
* unit gate
Xrepair legal q0_n q1 q1_n q2 vdd vss sg13g2_a22oi_1

* stored bit is inverted, so d0 is the complement of q0 next
* unit gate
Xfeed d0 count_end legal vdd vss sg13g2_nand2_1

* end the high phase half a clk period early for M = 7
* q0 is high for four states of seven. A flop on the falling clk edge catches the last of them
* (q0 and q3, found only for M = 7) and closes the output gate half a period before q0 falls.
* It resets to an open gate, so that no rising edge appears at release.
* unit inverter, one clock pin
Xclkinv clk_b clk vdd vss sg13g2_inv_1
* unit gate
Xlast last_state q0 q3 sel0 vdd vss sg13g2_and3_1
* unit flop, half a period of slack
Xtrim trim trim_open clk_b last_state run vdd vss sg13g2_dfrbp_1

* output gate and driver
* The gate is in the path for every ratio, so the latency from clk does not depend on M.
* unit gate
Xgate out_b q0 trim_open vdd vss sg13g2_nand2_1
* x2 inverter, detector input plus wire
Xdrive out out_b vdd vss sg13g2_inv_2

* estimated wires
* clk reaches six flops and an inverter (about 30 um), out goes to the detector
Cwire_clk clk vss 5f
Cwire_out out vss 5f
.ends pll_divm
