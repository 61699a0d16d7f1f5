* Current-steering charge pump
.subckt pll_pump vdd vss up upb dn dnb en ref_lost trim0 trim1 trim2 trim3 trim4 force0 force1 iref vctrl vc1

* mirror iref into units
* A unit is one 2.5 uA source with its own series switch, and every mirror is built
* from units, so that each trim bit, the diodes and the buffer tail carry the same
* current density and the same switch drop. The nMOS sources are cascoded because
* their output current still rises by about 15 %/V at l = 4 um. The reference is a
* low-voltage cascode, so every nMOS source sits at the same drain voltage.
XMrc iref vcasn cref vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode unit, weak inversion
XMref cref iref sref vss sg13_lv_nmos w=3u l=4u m=4 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 10 uA at about 0.35 V, long for output resistance
XSref sref vdd vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; replica of the trim switch
XMfc vbp vcasn cfeed vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode unit
XMfeed cfeed iref sfeed vss sg13_lv_nmos w=3u l=4u m=4 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 10 uA into the pMOS diode
XSfeed sfeed vdd vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; replica switch
XMpd vbp vbp spd vdd sg13_lv_pmos w=4u l=4u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pMOS diode, same units as the up sources
XSpd spd vss vdd vdd sg13_lv_pmos w=2u l=0.13u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; replica switch

* bias the cascodes
* This branch takes its current straight from iref. Fed from vbp, it would form a loop
* with the cascoded feed that also rests at zero current.
XMcn vbc iref vss vss sg13_lv_nmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 2.5 uA, plain mirror
XMcd vbc vbc vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; diode
XMpc vcasn vbc vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2.5 uA into the cascode diode
XMcb vcasn vcasn vss vss sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 0.5 V, leaves 0.2 V across the sources

* invert the trim bits
Xti0 trim0n trim0 vdd vss sg13g2_inv_1
Xti1 trim1n trim1 vdd vss sg13g2_inv_1
Xti2 trim2n trim2 vdd vss sg13g2_inv_1
Xti3 trim3n trim3 vdd vss sg13g2_inv_1
Xti4 trim4n trim4 vdd vss sg13g2_inv_1

* sink the down current
XMc0 nsum vcasn cd0 vss sg13_lv_nmos w=4u l=0.5u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode
XMd0 cd0 iref sd0 vss sg13_lv_nmos w=3u l=4u m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 2.5 uA
XSd0 sd0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a few mV at 2.5 uA
XMc1 nsum vcasn cd1 vss sg13_lv_nmos w=4u l=0.5u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode
XMd1 cd1 iref sd1 vss sg13_lv_nmos w=3u l=4u m=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 5 uA
XSd1 sd1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; scaled with its source
XMc2 nsum vcasn cd2 vss sg13_lv_nmos w=4u l=0.5u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode
XMd2 cd2 iref sd2 vss sg13_lv_nmos w=3u l=4u m=4 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 10 uA
XSd2 sd2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; scaled with its source
XMc3 nsum vcasn cd3 vss sg13_lv_nmos w=4u l=0.5u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode
XMd3 cd3 iref sd3 vss sg13_lv_nmos w=3u l=4u m=8 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 20 uA
XSd3 sd3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; scaled with its source
XMc4 nsum vcasn cd4 vss sg13_lv_nmos w=4u l=0.5u m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode
XMd4 cd4 iref sd4 vss sg13_lv_nmos w=3u l=4u m=16 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 40 uA
XSd4 sd4 trim4 vss vss sg13_lv_nmos w=1u l=0.13u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; scaled with its source

* source the up current
XMu0 psum vbp su0 vdd sg13_lv_pmos w=4u l=4u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2.5 uA
XSu0 su0 trim0n vdd vdd sg13_lv_pmos w=2u l=0.13u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a few mV at 2.5 uA
XMu1 psum vbp su1 vdd sg13_lv_pmos w=4u l=4u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 5 uA
XSu1 su1 trim1n vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; scaled with its source
XMu2 psum vbp su2 vdd sg13_lv_pmos w=4u l=4u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 10 uA
XSu2 su2 trim2n vdd vdd sg13_lv_pmos w=2u l=0.13u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; scaled with its source
XMu3 psum vbp su3 vdd sg13_lv_pmos w=4u l=4u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 uA
XSu3 su3 trim3n vdd vdd sg13_lv_pmos w=2u l=0.13u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; scaled with its source
XMu4 psum vbp su4 vdd sg13_lv_pmos w=4u l=4u m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 40 uA
XSu4 su4 trim4n vdd vdd sg13_lv_pmos w=2u l=0.13u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; scaled with its source

* gate the steering
* en low or ref_lost high sends both currents to the dummy node. The output switches
* follow up and dn, the dummies upb and dnb. The down dummy opens one buffer after its
* output switch closes, because the nMOS switches conduct only near the top of their
* gate swing and would otherwise both be off as dn starts.
* The o21ai and nor3 gates take their pulse on two inputs, so they rise through two
* series pMOS. Keep them: nand2 and nor2 gates in their place, with faster edges, moved
* the static phase error by 40 to 85 ps.
Xidle idle ref_lost en vdd vss sg13g2_nand2b_1
Xact act idle vdd vss sg13g2_inv_1
Xupgn upgn up up act vdd vss sg13g2_o21ai_1
Xupg upg upb upb idle vdd vss sg13g2_nor3_1
Xdngo dngo dn dn act vdd vss sg13g2_o21ai_1
Xdng dng dngo vdd vss sg13g2_inv_1
Xdnbd dnbd dnb vdd vss sg13g2_buf_1
Xdngd dngd dnb dnbd idle vdd vss sg13g2_nor3_1
Xdngn dngn dngd vdd vss sg13g2_inv_1

* steer to vctrl or the dummy node
XMupo vctrl upgn psum vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; sets the up hand-over charge equal to the down one
XMupd dmy upg psum vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; matches the output switch
XMdno vctrl dng nsum vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; at 2 um nsum swung by 35 mV at each hand-over at slow
XMdnd dmy dngn nsum vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matches the output switch

* hold the dummy node at vctrl
* A one-sided pulse takes the dummy's current from the hold capacitor alone, and the next
* hand-over carries the capacitor's droop into vctrl through the charge of psum and nsum
* (about 0.4 pF together). With 1 pF the pulsed up current read 30 % low at V_lo, so the
* hold is 10 pF. The follower only has to restore the hold between pulses.
XMtail tail iref stail vss sg13_lv_nmos w=3u l=4u m=16 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 40 uA tail
XStail stail vdd vss vss sg13_lv_nmos w=1u l=0.13u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; replica switch
XMinp bx vctrl tail vss sg13_lv_nmos w=80u l=1u ad=27.2p as=27.2p pd=160.7u ps=160.7u ; weak inversion down to V_lo
XMinn dmy dmy tail vss sg13_lv_nmos w=80u l=1u ad=27.2p as=27.2p pd=160.7u ps=160.7u ; follower feedback
XCdmy dmy vss cap_cmim w=26u l=26u m=10 ; 10 pF, droops 4.5 mV in a 1 ns pulse of 45 uA

* shift the mirror gate below its drain
* The lv pMOS diode drops 0.68 V at the slow corner, which left the input pair in triode
* at V_hi. The rppd drop of one unit current lifts bx by about 0.2 V at every corner,
* because iref follows 1/rppd.
XMlda bx lg vdd vdd sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u ; long for output resistance
XMldb dmy lg vdd vdd sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u ; matches the diode side
XRsh bx lg vss rppd w=0.5u l=160u b=0 ; about 80 kOhm
XMsh lg iref ssh vss sg13_lv_nmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 2.5 uA through the shift
XSsh ssh vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; replica switch

* balance the shift branch's current
XMbal dmy iref sbal vss sg13_lv_nmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; the same unit out of the dummy node
XSbal sbal vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; replica switch

* decode force
Xf0n force0n force0 vdd vss sg13g2_inv_1
Xf1n force1n force1 vdd vss sg13g2_inv_1
Xslo sello force0n force1 vdd vss sg13g2_nor2_1
Xsmid selmid force0 force1n vdd vss sg13g2_nor2_1
Xsoff forceoff force0 force1 vdd vss sg13g2_nor2_1
Xforcing forcing forceoff vdd vss sg13g2_inv_1
Xforcingd forcingd forceoff vdd vss sg13g2_inv_4

* mirror the force current
* Each level is the force current times an rppd string. The current is a fixed multiple
* of iref, which pll_bias makes close to inversely proportional to rppd, so the levels
* hold over process, supply and temperature. A gain measured between V_lo and V_hi then
* scales with iref like Icp, and the loop gain after trim does not depend on iref.
XMffc vfg vcasn cff vss sg13_lv_nmos w=4u l=0.5u m=40 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode unit
XMff cff iref sff vss sg13_lv_nmos w=3u l=4u m=40 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 100 uA, slews the source gate in about 50 ns
XSff sff forcing vss vss sg13_lv_nmos w=1u l=0.13u m=40 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off with force
XHfd hfd forceoff vdd vdd sg13_lv_pmos w=13.3u l=0.13u ad=4.52p as=4.52p pd=27.28u ps=27.28u ; header replica, same density as the source's
XMfd vfg vfg hfd vdd sg13_lv_pmos w=10u l=1u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; diode, 10 uA a unit
XHfs hfs forceoff vdd vdd sg13_lv_pmos w=13.3u l=0.13u m=15 ad=4.52p as=4.52p pd=27.28u ps=27.28u ; about 20 mV at 1.5 mA
XMfs vc1 vfg hfs vdd sg13_lv_pmos w=10u l=1u m=150 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 1.5 mA, saturated down to 0.3 V
XMfoff vfg forcing vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the source off

* pull the released source's header node to vss
* With force 00 the header and the source are both at Vgs = 0, and their 1.7 mm of lv pMOS
* leaked 106 nA into vc1 at ff and 85 C. Pulled to vss, the source sees vc1 as its source
* with its gate 0.35 to 0.8 V above it. The pull-down is weak, so that the forced level is
* not pulled while vfg rises after a release.
XNhfs hfs forceoff vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sinks the header's leakage within 20 mV

* select the forced level
* The current flows straight into vc1 and down the string. Switches at the bottom of the
* string bypass its lower segments, so every switch has its source near vss and its full
* gate drive. Transmission gates at the tap voltages reach 2.4 kOhm near V_hi at the slow
* corner. When force is 00 the isolation switch and the source are both off, which
* releases vc1. The isolation switch is thick-oxide because an lv switch of the same
* resistance leaks about 20 nA from vc1.
XRa vc1 lad1 vss rppd w=8u l=6.6u b=0 ; about 220 Ohm, V_lo with the switch drops
XRb lad1 lad2 vss rppd w=8u l=4.43u b=0 ; 150 Ohm, V_lo to V_mid
XRc lad2 ladb vss rppd w=8u l=4.72u b=0 ; about 160 Ohm, V_mid to V_hi
XSlo lad1 sello ladb vss sg13_lv_nmos w=200u l=0.13u ad=68p as=68p pd=400.68u ps=400.68u ; about 4 Ohm, bypasses V_lo's lower segments
XSmid lad2 selmid ladb vss sg13_lv_nmos w=200u l=0.13u ad=68p as=68p pd=400.68u ps=400.68u ; about 4 Ohm
XSiso ladb forcingd vss vss sg13_hv_nmos w=100u l=0.45u m=10 ad=34p as=34p pd=200.68u ps=200.68u ; about 5 Ohm, thick oxide because lv leaks 0.1 nA/um

* tie vctrl to vc1 while forcing
XNtie vctrl forcing vc1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; C2 only, kOhms are enough
XPtie vctrl forceoff vc1 vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; C2 only

* add estimated wires
Cwire_vctrl vctrl vss 5f
Cwire_vc1 vc1 vss 5f
Cwire_psum psum vss 3f
Cwire_nsum nsum vss 3f
Cwire_dmy dmy vss 3f
Cwire_iref iref vss 5f
.ends pll_pump
