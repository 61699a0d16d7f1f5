* Ring tail split
.subckt pll_vtoi vrail vss vctrl iref tail_a tail_b
* Junction areas and perimeters of multi-finger devices are totals: w*0.34u and 2*(w+ng*0.34u).
* Every device after the reference diode is eight times the first design's at the same current
* density, so the tail lines carry eight times the current and each source's noise reaches the
* ring's tails with an eighth of the power, while the tuning stays as it was.

* reference
XMref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 50 uA at 0.51 V
XMn1 pd iref vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u ; 1:8 into the pMOS diode, 400 uA
XMpd pd pd vrail vrail sg13_hv_pmos w=640u l=1u ng=80 ad=217.60p as=217.60p pd=1334.40u ps=1334.40u ; low overdrive, keeps the sources in saturation near the rail

* fixed share into the signal line
XMpf tail_a pd vrail vrail sg13_hv_pmos w=1792u l=1u ng=224 ad=609.28p as=609.28p pd=3736.32u ps=3736.32u ; 1.12 mA, the clamp

* split pair with resistive degeneration
XMps1 s1 pd vrail vrail sg13_hv_pmos w=384u l=1u ng=48 ad=130.56p as=130.56p pd=800.64u ps=800.64u ; 240 uA
XMps2 s2 pd vrail vrail sg13_hv_pmos w=384u l=1u ng=48 ad=130.56p as=130.56p pd=800.64u ps=800.64u ; 240 uA
XMp1 tail_b vctrl s1 vrail sg13_hv_pmos w=640u l=0.5u ng=64 ad=217.60p as=217.60p pd=1323.52u ps=1323.52u ; wide for low Vsg at V_hi, about 0.6 pF on vctrl
XMp2 tail_a vref s2 vrail sg13_hv_pmos w=640u l=0.5u ng=64 ad=217.60p as=217.60p pd=1323.52u ps=1323.52u
XRs s1 s2 vss rppd w=0.5u l=13u b=1 m=8 ; 1.73 kOhm, sets Kv; eight of the first resistor, as the bend of one wide strip adds more than an eighth

* V_mid from the rail
XRt vrail vref vss rppd w=0.5u l=60u b=1 ; 0.575 V tap
XRb vref vss vss rppd w=0.5u l=28u b=1
XCref vref vss cap_cmim w=51.6u l=51.6u ; 4 pF, a 2 MHz pole on the divider's 20 kOhm, settles within 0.4 us of the rail

* diode ends of the tail lines
XMda tail_a tail_a vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u ; 1:0.55 into the ring tails
XMdb tail_b tail_b vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u

* estimated wires
Cwire_tail_a tail_a vss 10f
Cwire_tail_b tail_b vss 10f
Cwire_vctrl vctrl vss 5f
Cwire_iref iref vss 5f
.ends pll_vtoi
