* Delta-Vbe bias cell
.subckt pll_bias vdd33 vss en iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok
* Junction areas and perimeters of multi-finger devices are totals: w*0.34u and 2*(w+ng*0.34u).

* level-shift en
XMlsn enb33 en vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ beats the weak pull-up at 1.14 V of gate
XMlsp enb33 vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 1.5 uA pull-up
XMenp en33 enb33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static switch drive
XMenn en33 enb33 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static switch drive

* PTAT core, 10 uA a branch
XMp1 nc pg vdd33 vdd33 sg13_hv_pmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit 4u/2u carries 5 uA, long for output resistance
XMp2 pg pg vdd33 vdd33 sg13_hv_pmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror diode
XMd nc nc q1c vss sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ level shift that sets the cascode gate
XMc pg nc q2c vss sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches Md, holds Vce of Q2 near Vbe
XQ1 q1c q1c vss vss npn13G2 $ unit emitter, Vce equals Vbe
XQ2 q2c q1c q2e vss npn13G2 m=8 $ 1:8 emitter ratio
XR1 q2e vss vss rppd w=1u l=21.3u b=0 $ Delta-Vbe over 5.6 kOhm gives 10 uA

* start-up
XMsp kick enb33 vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 1.5 uA pull-up while enabled
XMsm sm pg vdd33 vdd33 sg13_hv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 5 uA copy of the core
XMsmd sm sm vss vss sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror diode
XMsn kick sm vss vss sg13_hv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ kick ends once the core reaches about a third of its current
XMsd kick enb33 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ no kick while disabled
XMsu pg kick vss vss sg13_hv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pulls the mirror on from the zero state

* CTAT current, Vbe of Q1 over R2
* Mf runs at the current density of Md, so its source sits at Vbe of Q1.
XMf pc nc ctx vss sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same size and current as Md
XR2 ctx vss vss rppd w=0.5u l=140u b=0 $ 0.73 V over 72 kOhm
XMp3 pc pc vdd33 vdd33 sg13_hv_pmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ CTAT mirror diode

* disable
XMoffg pg en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch only
XMoffc pc en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch only
XMoffv vgate_ref enb33 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ discharges the setpoint

* ring tail, PTAT
* Keep this PTAT. Its rise with temperature offsets the ring's own slowing when hot, so a band drifts
* about 1 % from -40 to 85 C. A PTAT plus CTAT tail held the swing but let the band drift 4.6 %.
XMring iref_ring rg vdd33 vdd33 sg13_hv_pmos w=4u l=2u m=10 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 50 uA

* ring reference filter
* The core's noise on pg reaches all four ring tails in phase, so the ring mirror's gate sits behind a
* pole far below the loop bandwidth. A bypass holds it on pg for about 1 us after the core starts,
* and the filter does not slow the start.
XRrf pg rg vss rhigh w=0.5u l=368u b=0 $ 1 MOhm, a 66 kHz pole with Crf and the mirror's gates
XCrf rg vdd33 cap_cmim w=36.5u l=36.5u $ 2 pF to vdd33, so supply ripple leaves the gate-source voltage alone; small, as pg charges it at start
XMrfb pg tmr rg vdd33 sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ bypass while the timer is low
XMtp tmr enb33 vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 1.5 uA into the timer while enabled
XMtn tmr enb33 vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ empties the timer while disabled
XMtk tmr kick vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ empties the timer while the core starts, so a slow vdd33 ramp or a restart also closes the bypass
XCt tmr vss cap_cmim w=26u l=26u $ 1 pF, the bypass opens about 1 us after the core starts

* divider tails, PTAT plus CTAT
* This follows 1/R of rppd at every temperature, like the pump current, so the latch swing holds.
XMdivp iref_div pg vdd33 vdd33 sg13_hv_pmos w=3.47u l=2u ad=1.1798p as=1.1798p pd=7.62u ps=7.62u $ 4.35 uA PTAT share
XMdivc iref_div pc vdd33 vdd33 sg13_hv_pmos w=4.04u l=2u m=4 ad=1.3736p as=1.3736p pd=8.76u ps=8.76u $ 20.65 uA CTAT share

* converter followers, PTAT
XMconv iref_conv pg vdd33 vdd33 sg13_hv_pmos w=4u l=2u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 25 uA
XMoutconv iref_outconv pg vdd33 vdd33 sg13_hv_pmos w=4u l=2u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 25 uA

* pump current, PTAT plus CTAT
XMpumpp iref_pump pg vdd33 vdd33 sg13_hv_pmos w=1.39u l=2u ad=0.4726p as=0.4726p pd=3.46u ps=3.46u $ 1.7 uA PTAT share
XMpumpc iref_pump pc vdd33 vdd33 sg13_hv_pmos w=6.34u l=2u ad=2.1556p as=2.1556p pd=13.36u ps=13.36u $ 8.3 uA CTAT share

* rail setpoint and replica follower
XMsetp vgate_ref pg vdd33 vdd33 sg13_hv_pmos w=3.9u l=2u m=6 ad=1.326p as=1.326p pd=8.48u ps=8.48u $ 29 uA PTAT share
XMsetc vgate_ref pc vdd33 vdd33 sg13_hv_pmos w=4.1u l=2u m=26 ad=1.394p as=1.394p pd=8.88u ps=8.88u $ 133 uA CTAT share
XMrep vgate_ref vgate_ref vset vset sg13_hv_nmos w=20u l=0.45u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ two 10 um fingers at the follower's 8.1 uA/um
XIrep vset vdd33 vss isolbox w=16u l=10u $ well around the replica
XRset vset vss vss rppd w=2u l=83.6u b=0 $ 1.8 V at 162 uA, low enough to recharge the hold within 100 ns
XCref vgate_ref vss cap_cmim w=36.5u l=36.5u $ 2 pF, feeds the refresh pulses

* rail_ok threshold current, PTAT plus CTAT
* A tenth of the setpoint current in the setpoint's PTAT to CTAT ratio, so the threshold that pll_reg makes
* from it in rppd tracks the setpoint and needs only about 2 V of vdd33, where vgate_ref needs 2.9 V.
XMokp iref_ok pg vdd33 vdd33 sg13_hv_pmos w=2.34u l=2u ad=0.7956p as=0.7956p pd=5.36u ps=5.36u $ 2.9 uA PTAT share
XMokc iref_ok pc vdd33 vdd33 sg13_hv_pmos w=5.33u l=2u m=2 ad=1.8122p as=1.8122p pd=11.34u ps=11.34u $ 13.3 uA CTAT share

* estimated wires
Cwire_vgate_ref vgate_ref vss 30f
Cwire_iref_pump iref_pump vss 30f
Cwire_iref_ring iref_ring vss 30f
Cwire_iref_div iref_div vss 30f
Cwire_iref_conv iref_conv vss 30f
Cwire_iref_outconv iref_outconv vss 30f
Cwire_iref_ok iref_ok vss 30f
Cwire_en en vss 5f

* start the isolated wells at 0 V
* Without a hint the kit's isolbox diodes can send the operating point to a false solution
* several volts below ground, and the first time step then fails.
.nodeset v(vset)=0
.ends pll_bias
