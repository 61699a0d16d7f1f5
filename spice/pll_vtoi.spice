* Ring tail split
.subckt pll_vtoi vrail vss vctrl iref tail_a tail_b
* Junction areas and perimeters of multi-finger devices are totals: w*0.34u and 2*(w+ng*0.34u).

* reference
XMref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 50 uA at 0.51 V
XMn1 pd iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1:1 into the pMOS diode
XMpd pd pd vrail vrail sg13_hv_pmos w=80u l=1u ng=10 ad=27.2p as=27.2p pd=166.8u ps=166.8u ; low overdrive, keeps the sources in saturation near the rail

* fixed share into the signal line
XMpf tail_a pd vrail vrail sg13_hv_pmos w=224u l=1u ng=28 ad=76.16p as=76.16p pd=467u ps=467u ; 140 uA, the clamp

* split pair with resistive degeneration
XMps1 s1 pd vrail vrail sg13_hv_pmos w=48u l=1u ng=6 ad=16.32p as=16.32p pd=100.1u ps=100.1u ; 30 uA
XMps2 s2 pd vrail vrail sg13_hv_pmos w=48u l=1u ng=6 ad=16.32p as=16.32p pd=100.1u ps=100.1u ; 30 uA
XMp1 tail_b vctrl s1 vrail sg13_hv_pmos w=80u l=0.5u ng=8 ad=27.2p as=27.2p pd=165.4u ps=165.4u ; wide for low Vsg at V_hi
XMp2 tail_a vref s2 vrail sg13_hv_pmos w=80u l=0.5u ng=8 ad=27.2p as=27.2p pd=165.4u ps=165.4u
XRs s1 s2 vss rppd w=0.5u l=13u b=1 ; about 14 kOhm, sets Kv

* V_mid from the rail
XRt vrail vref vss rppd w=0.5u l=60u b=1 ; 0.575 V tap
XRb vref vss vss rppd w=0.5u l=28u b=1
XCref vref vss cap_cmim w=20u l=20u ; 0.6 pF

* diode ends of the tail lines
XMda tail_a tail_a vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1:4 of the ring tails
XMdb tail_b tail_b vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* estimated wires
Cwire_tail_a tail_a vss 10f
Cwire_tail_b tail_b vss 10f
Cwire_vctrl vctrl vss 5f
Cwire_iref iref vss 5f
.ends pll_vtoi
