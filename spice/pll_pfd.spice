* Phase-frequency detector
.subckt pll_pfd vdd vss ref div rst up upb dn dnb early late ref_lost

* buffer the inputs
Xbref refb ref vdd vss sg13g2_buf_2
Xbdiv divb div vdd vss sg13g2_buf_2
Xtie one vdd vss sg13g2_tiehi

* compare ref and div
Xfup qup qupn refb one clrn vdd vss sg13g2_dfrbp_1
Xfdn qdn qdnn divb one clrn vdd vss sg13g2_dfrbp_1

* clear both flops after a delay
* The sd2 delay gate and the and3 add about 300 ps after the NAND (about 230 ps at
* the fast corner), so both pump halves turn fully on before the reset and there is
* no dead zone.
Xboth bothn qup qdn vdd vss sg13g2_nand2_1
Xrdly bothd bothn vdd vss sg13g2_dlygate4sd2_1 ; 180 ps, the shortest gate above 150 ps
Xrstn rstn rst vdd vss sg13g2_inv_1
Xclr clrn bothd rstn alive vdd vss sg13g2_and3_1

* drive the pump pairs
* Q_N leads Q by one inverter inside the flop, so up is taken from Q_N and upb from
* Q to keep the pairs within one gate delay of each other.
Xup up qupn vdd vss sg13g2_inv_2 ; two steering gates and the wire
Xupb upb qup vdd vss sg13g2_inv_2
Xdn dn qdnn vdd vss sg13g2_inv_2
Xdnb dnb qdn vdd vss sg13g2_inv_2

* sample the lock window
* Each flag samples one pulse alone about 0.72 ns after its own edge, so a lead or
* lag above about 0.5 ns sets it and the reset overlap in lock never does. The first
* delay gate on the reference side is the timeout's.
Xerly erlyd qdn qup vdd vss sg13g2_nor2b_1
Xlate lated qup qdn vdd vss sg13g2_nor2b_1
Xrs2 refs reft vdd vss sg13g2_dlygate4sd3_1
Xds1 divs1 divb vdd vss sg13g2_dlygate4sd3_1
Xds2 divs divs1 vdd vss sg13g2_dlygate4sd3_1
Xfer early earlyn refs erlyd rstn vdd vss sg13g2_dfrbp_1
Xfla late laten divs lated rstn vdd vss sg13g2_dfrbp_1

* time out a stopped reference
* Every reference edge, rising or falling, makes a pulse of about 360 ps that empties
* the timing capacitor. The rppd then charges it towards vdd, and ref_lost rises when
* it crosses the inverter threshold, about 20 ns after the last edge at tt. The xor
* takes the two delayed copies so that refb carries the same load as divb. On refb it
* put the reference edge 8 ps behind the divider's at the flops.
Xtd reft refb vdd vss sg13g2_dlygate4sd3_1
Xedge kick reft refs vdd vss sg13g2_xor2_1
XMkick tnode kick vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; empties 0.5 pF within the pulse
XRt vdd tnode vss rppd w=0.5u l=100u b=0 ; 52 kOhm, 26 ns with the capacitor
XCt tnode vss cap_cmim w=18.2u l=18.2u ; 0.5 pF
Xsense alive tnode vdd vss sg13g2_inv_1 ; smallest load on the timing node
Xlost ref_lost alive vdd vss sg13g2_inv_2

* add estimated wires
Cwire_up up vss 5f
Cwire_upb upb vss 5f
Cwire_dn dn vss 5f
Cwire_dnb dnb vss 5f
Cwire_early early vss 5f
Cwire_late late vss 5f
Cwire_ref_lost ref_lost vss 5f
Cwire_tnode tnode vss 3f
.ends pll_pfd
