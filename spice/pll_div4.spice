* CML divide-by-4
.subckt pll_div4 vrail vss ibias inp inn outp outn
* Junction areas and perimeters: ad = as = w*0.34u, pd = ps = 2*(w+0.34u), one finger each.
* Latches are npn13G2 data pairs over lv nMOS clock switches, since two HBT levels need about 2.5 V.

* bias reference
XMbias ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 25 uA at about 0.58 V

* first stage clock followers
* The ring's 1.6 V common mode drops one Vbe here, so the switch gates sit near 0.8 V.
XQfip vrail inp ck1p vss npn13G2 Nx=1 $ base adds a few fF to the ring
XQfin vrail inn ck1n vss npn13G2 Nx=1 $ as XQfip
XMfip ck1p ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 60 uA, slews 15 fF of switch gate at 2 GHz
XMfin ck1n ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMfip
Cwire_ck1p ck1p vss 3f
Cwire_ck1n ck1n vss 3f

* first stage master, tracks while ck1p is high
* The latches run at 0.1 mA into 2.8 kOhm on purpose. While the clock crosses, both latches of a stage
* are partly open, and a fast latch pair lets the data race round the loop and toggle twice. The slow
* latch keeps the stage dividing down to about 0.15 V of ring swing at the fast corner.
* The shared top resistor drops 0.1 V, so the output high stays below vrail. A switch that is off then has
* its drain at most one Vbe below 1.7 V.
XRta vrail ta vss rppd w=2u l=6.8u b=0 $ 0.9 kOhm, 0.1 V at 0.1 mA
XRpa ta ap vss rppd w=1u l=10.6u b=0 $ 2.8 kOhm, 0.3 V swing at 0.1 mA and a slow latch
XRna ta an vss rppd w=1u l=10.6u b=0 $ as XRpa
XQsap an bn esa vss npn13G2 Nx=1 $ smallest emitter
XQsan ap bp esa vss npn13G2 Nx=1 $ as XQsap
XQhap an ap eha vss npn13G2 Nx=1 $ as XQsap
XQhan ap an eha vss npn13G2 Nx=1 $ as XQsap
XMsa esa ck1p csa vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ low current density, a small clock steers the tail
XMha eha ck1n csa vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as XMsa
XMta csa ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 80 uA, 0.1 mA with the bleeder
* The bleeder holds csa down when ibias is absent, so the switch drains cannot follow the bases up.
XRba csa vss vss rppd w=0.5u l=40u b=0 $ 21 kOhm, about 16 uA

* first stage slave, tracks while ck1n is high
XRtb vrail tb vss rppd w=2u l=6.8u b=0 $ as XRta
XRpb tb bp vss rppd w=1u l=10.6u b=0 $ as XRpa
XRnb tb bn vss rppd w=1u l=10.6u b=0 $ as XRpa
XQsbp bn ap esb vss npn13G2 Nx=1 $ as XQsap
XQsbn bp an esb vss npn13G2 Nx=1 $ as XQsap
XQhbp bn bp ehb vss npn13G2 Nx=1 $ as XQsap
XQhbn bp bn ehb vss npn13G2 Nx=1 $ as XQsap
XMsb esb ck1n csb vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as XMsa
XMhb ehb ck1p csb vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as XMsa
XMtb csb ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMta
XRbb csb vss vss rppd w=0.5u l=40u b=0 $ as XRba

* second stage clock followers
XQf2p vrail bp ck2p vss npn13G2 Nx=1 $ loads the slave like one more data pair
XQf2n vrail bn ck2n vss npn13G2 Nx=1 $ as XQf2p
XMf2p ck2p ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ about 45 uA, the clock is at most 1 GHz here
XMf2n ck2n ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XMf2p

* second stage master, tracks while ck2p is high
XRtc vrail tc vss rppd w=2u l=6.8u b=0 $ as XRta
XRpc tc cp vss rppd w=1u l=10.6u b=0 $ as XRpa
XRnc tc cn vss rppd w=1u l=10.6u b=0 $ as XRpa
XQscp cn outn esc vss npn13G2 Nx=1 $ as XQsap
XQscn cp outp esc vss npn13G2 Nx=1 $ as XQscp
XQhcp cn cp ehc vss npn13G2 Nx=1 $ as XQscp
XQhcn cp cn ehc vss npn13G2 Nx=1 $ as XQscp
XMsc esc ck2p csc vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ clocked from the latch swing, needs less than XMsa
XMhc ehc ck2n csc vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ as XMsc
XMtc csc ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMta
XRbc csc vss vss rppd w=0.5u l=40u b=0 $ as XRba

* second stage slave, tracks while ck2n is high
XRtd vrail td vss rppd w=2u l=6.8u b=0 $ as XRta
XRpd td outp vss rppd w=1u l=10.6u b=0 $ as XRpa
XRnd td outn vss rppd w=1u l=10.6u b=0 $ as XRpa
XQsdp outn cp esd vss npn13G2 Nx=1 $ as XQscp
XQsdn outp cn esd vss npn13G2 Nx=1 $ as XQscp
XQhdp outn outp ehd vss npn13G2 Nx=1 $ as XQscp
XQhdn outp outn ehd vss npn13G2 Nx=1 $ as XQscp
XMsd esd ck2n csd vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ as XMsc
XMhd ehd ck2p csd vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ as XMsc
XMtd csd ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMta
XRbd csd vss vss rppd w=0.5u l=40u b=0 $ as XRba

* estimated wires
Cwire_outp outp vss 5f
Cwire_outn outn vss 5f
Cwire_ibias ibias vss 5f
.ends pll_div4
