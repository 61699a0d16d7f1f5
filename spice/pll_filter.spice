* Loop filter
.subckt pll_filter vctrl vc1 vss
XR1 vctrl vc1 vss rppd w=1u l=46.4u b=0 ; 12 kOhm
XC1a vc1 vss cap_cmim w=81.6u l=81.6u ; 10 pF each, four make C1
XC1b vc1 vss cap_cmim w=81.6u l=81.6u ; 10 pF
XC1c vc1 vss cap_cmim w=81.6u l=81.6u ; 10 pF
XC1d vc1 vss cap_cmim w=81.6u l=81.6u ; 10 pF
XC2 vctrl vss cap_cmim w=40.8u l=40.8u ; 2.5 pF

* add estimated wires
Cwire_vctrl vctrl vss 5f
Cwire_vc1 vc1 vss 5f
.ends pll_filter
