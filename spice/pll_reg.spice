* Pulse-refreshed rail regulator
.subckt pll_reg vdd33 vdd vss ref en fast vgate_ref iref_ok vrail rail_ok
* Junction areas and perimeters of multi-finger devices are totals: w*0.34u and 2*(w+ng*0.34u).

* follower and hold
* The body sits on the source in its own isolbox, so the threshold stays low enough for the gate headroom.
XMfol vdd33 hold vrail vrail sg13_hv_nmos w=800u l=0.45u ng=80 ad=272p as=272p pd=1654.4u ps=1654.4u $ 6.5 mA at 0.84 V of Vgs, 8.1 uA/um
XIfol vrail vdd33 vss isolbox w=90u l=16u $ well around 80 fingers
XChold hold vss cap_cmim w=51.6u l=51.6u $ 4 pF
XCrail1 vrail vss cap_cmim w=81.6u l=81.6u $ 10 pF
XCrail2 vrail vss cap_cmim w=81.6u l=81.6u $ 10 pF

* refresh path
XMsw swn swg vgate_ref vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a few kOhm against the series 20 kOhm, small injection
XRser swn hold vss rppd w=0.5u l=38.5u b=0 $ 20 kOhm

* cancel the switch's charge injection
* The dummy is driven after the switch opens, so it takes its channel and overlap charge from swn alone.
XMdp swd swg vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one inverter delay behind the switch
XMdn swd swg vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one inverter delay behind the switch
XMdum swn swd swn vdd33 sg13_hv_pmos w=0.36u l=0.45u ad=0.1224p as=0.1224p pd=1.4u ps=1.4u $ a little under half the switch, trimmed for zero net step on the hold

* bypass the series resistor through start-up
XMbyp hold fgb vgate_ref vdd33 sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1 kOhm, charges the hold at the setpoint's own speed

* disable
XIenb enb en vdd vss sg13g2_inv_1
XMdis hold enb vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow discharge, long for low leakage

* one-shot on the falling edge of ref
XIrc rcin ref vdd vss sg13g2_inv_1
XRdly rcin rcd vss rppd w=0.5u l=96u b=0 $ 50 kOhm
XCdly rcd vss cap_cmim w=7u l=7u $ 74 fF, with Rdly about 3 ns to the buffer threshold
XIrdb rdb rcd vdd vss sg13g2_buf_1
XIpulse pulse rdb rcin vdd vss sg13g2_nor2b_1 $ takes rcin, so ref carries one gate input

* close on a pulse, or all through start-up
XIor swreq pulse fast vdd vss sg13g2_or2_1
XIand swon swreq en vdd vss sg13g2_and2_1
XIswb swonb swon vdd vss sg13g2_inv_1

* level-shift to 3.3 V
XMlsa lsa swon vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ overpowers the latch at 1.14 V of gate
XMlsb lsb swonb vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ overpowers the latch at 1.14 V of gate
XMlpa lsa lsb vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak latch
XMlpb lsb lsa vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak latch
XMb1p lsab lsa vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ squares the latch edge
XMb1n lsab lsa vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ squares the latch edge
XMb2p swg lsab vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the switch gate
XMb2n swg lsab vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the switch gate

* level-shift fast to 3.3 V
XIfon fon fast en vdd vss sg13g2_and2_1
XIfonb fonb fon vdd vss sg13g2_inv_1
XMfsa fsa fon vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same shifter as the refresh
XMfsb fsb fonb vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same shifter as the refresh
XMfpa fsa fsb vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak latch
XMfpb fsb fsa vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak latch
XMf1p fsab fsa vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ squares the latch edge
XMf1n fsab fsa vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ squares the latch edge
XMf2p fgb fsab vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the bypass gate
XMf2n fgb fsab vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the bypass gate

* rail_ok threshold
* iref_ok is a tenth of the setpoint current, so the threshold holds at its value down to about 2 V of
* vdd33, where the rail is still far below it. Without the current the threshold falls to 0 V and
* no_threshold forces rail_ok low and restarts the delay.
XRthr iref_ok vss vss rppd w=1u l=404u b=0 $ 104 kOhm, the threshold at about 0.97 of the settled rail
XMthp no_threshold vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3 uA pull-up
XMthn no_threshold iref_ok vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ beats the pull-up above about 0.8 V of threshold

* comparator, cmo high while the rail is above the threshold
XMca cmo iref_ok tail vss sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input pair
XMcb cmd vrail tail vss sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input pair
XMla cmo cmd vdd33 vdd33 sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
XMlb cmd cmd vdd33 vdd33 sg13_hv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
XRtail tail vss vss rppd w=0.5u l=115u b=0 $ about 10 uA of tail
XMi1p low_rail cmo vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ restores full swing
XMi1n low_rail cmo vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ restores full swing

* delay the rise, not the fall
* A threshold from the bias cell's current ramps with the core after a restart while the held rail
* sits above it, so the rail must stay above the threshold for longer than the core takes to settle.
XMdlp delay low_rail vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 1.5 uA, with Crise about 0.5 us at tt
XMdln delay low_rail vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ empties Crise in a few ns
XMdlk delay no_threshold vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ empties Crise in a few ns
XCrise delay vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, about twice the core's settling from a third of its current
XMi2p delay_b delay vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long, so the slow ramp draws a few uA through both
XMi2n delay_b delay vss vss sg13_hv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, so the slow ramp draws a few uA through both

* ok33 high only with the delay run out and the threshold present
XMo1p ok33_mid delay_b vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, twice the width
XMo2p ok33 no_threshold ok33_mid vdd33 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, twice the width
XMo1n ok33 delay_b vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XMo2n ok33 no_threshold vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum

* level-shift rail_ok to 1.2 V
* ok33 reads high only when driven so, because a vdd33 too low to bias the comparator leaves
* no_threshold at vdd33 and ok33 at 0 V.
XMdnp okb ok33 vdd vdd sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ thick oxide takes 3.3 V of gate on the 1.2 V side
XMdnn okb ok33 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one gate
XIok rail_ok okb enb vdd vss sg13g2_nor2_1

* estimated wires
Cwire_vrail vrail vss 60f
Cwire_vgate_ref vgate_ref vss 30f
Cwire_iref_ok iref_ok vss 30f
Cwire_hold hold vss 15f
Cwire_rail_ok rail_ok vss 10f
Cwire_ref ref vss 5f
Cwire_en en vss 5f
Cwire_fast fast vss 5f

* start the isolated wells at 0 V
* Without a hint the kit's isolbox diodes can send the operating point to a false solution
* several volts below ground, and the first time step then fails.
.nodeset v(vrail)=0
.ends pll_reg
