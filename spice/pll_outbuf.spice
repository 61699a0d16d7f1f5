* Output clock buffer with glitch-free enable
.subckt pll_outbuf vdd vss in en out

* invert and delay the clock
* unit inverter, keeps the load on the converter small
Xinvert in_b in vdd vss sg13g2_inv_1
* x2 inverter into the gate
Xdelay in_late in_b vdd vss sg13g2_inv_2

* sample the enable on the falling edge of in
* en is asynchronous to the clock. Sampled on the falling edge, en_held settles during the low
* half-period while the gate is closed, so an en edge shortens no pulse unless the flop stays
* metastable for most of that half-period.
* unit flop, static data
Xhold en_held en_held_n in_b en vdd vdd vss sg13g2_dfrbp_1

* gate, NAND for near-equal rise and fall
* x2 NAND, drives the first inverter
Xgate out_pre_b in_late en_held vdd vss sg13g2_nand2_2

* drive 200 fF
* fan-out of about four per stage, ending in two x16 inverters in parallel so that the
* rise time stays under 80 ps at 1.14 V and 85 C (one x16 gave 85 ps there)
Xdrive1 out_pre out_pre_b vdd vss sg13g2_inv_2
Xdrive2 out_mid out_pre vdd vss sg13g2_inv_8
Xdrive3a out out_mid vdd vss sg13g2_inv_16
Xdrive3b out out_mid vdd vss sg13g2_inv_16

* estimated wire
Cwire_out out vss 5f
.ends pll_outbuf
