* Loop filter
.subckt pll_filter vctrl vc1 vss
XR1 vctrl vc1 vss rppd w=1u l=46.4u b=0 ; 12 kOhm
XC1a vc1 vss cap_cmim w=81.6u l=81.6u ; 10 pF each, three make C1 so the zero tail settles within 1.5 us at slow
XC1b vc1 vss cap_cmim w=81.6u l=81.6u ; 10 pF
XC1c vc1 vss cap_cmim w=81.6u l=81.6u ; 10 pF
XC2 vctrl vss cap_cmim w=28.7u l=28.7u ; 1.24 pF, with the V-to-I's 0.59 pF of input it puts the pole 18 times above the zero

* add estimated wires
Cwire_vctrl vctrl vss 5f
Cwire_vc1 vc1 vss 5f
.ends pll_filter
