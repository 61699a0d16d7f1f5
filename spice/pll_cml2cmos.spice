* CML to CMOS converter
.subckt pll_cml2cmos vrail vdd vss ibias inp inn out
* Junction areas and perimeters: ad = as = w*0.34u, pd = ps = 2*(w+0.34u), one finger each.

* bias reference
XMbias ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 25 uA at about 0.58 V

* input followers
* They move the 1.6 V input common mode one Vbe down, so no lv gate sees it, and keep the ring's load small.
XQfp vrail inp fp vss npn13G2 Nx=1 $ 87 uA, base adds about 2 fF to the ring
XQfn vrail inn fn vss npn13G2 Nx=1 $ as XQfp
XMfp fp ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3x iref, 87 uA with DIBL
XMfn fn ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMfp

* AC coupling
* Each first inverter biases itself at its own threshold through Rf, so the duty cycle does not depend on
* the input common mode or the corner. Rf*Cc is about 3 ns, well below the 225 MHz lowest input.
XCp fp gp cap_cmim w=6u l=6u $ 54 fF, passes about 85% of the swing
XCn fn gn cap_cmim w=6u l=6u $ as XCp
XRfp gp ap vss rppd w=0.5u l=100u b=0 $ about 50 kOhm
XRfn gn an vss rppd w=0.5u l=100u b=0 $ as XRfp

* self-biased inverters
XMp1p ap gp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2:1 for a mid-rail threshold
XMn1p ap gp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ with XMp1p, threshold near mid-rail
XMp1n an gn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XMp1p
XMn1n an gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMn1p

* squaring inverters
XMp2p bn ap vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives keepers and a small predriver
XMn2p bn ap vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ as XMp2p
XMp2n bp an vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XMp2p
XMn2n bp an vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ as XMp2p

* cross-coupled keepers
* They pull the crossings of bp and bn together, which trims the duty cycle left by the two paths.
XMpkp bp bn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ a third of the squaring inverter
XMnkp bp bn vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u $ as XMpkp
XMpkn bn bp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMpkp
XMnkn bn bp vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u $ as XMpkp

* predriver and its dummy
XMp3 cq bp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fan-out 4 into the output stage
XMn3 cq bp vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ as XMp3
* The dummy is gate capacitance only. A switching dummy with no load overshoots the most.
XMp3d vdd bn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ same gate as XMp3
XMn3d vss bn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ same gate as XMn3

* output stage
XMp4 out cq vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 40 fF at 2.6 GHz
XMn4 out cq vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMp4

* Miller kick-back
* Gate-drain overlap lifts cq and out above vdd when their inputs move first. At the fast corner
* (vdd 1.26 V) a 60 mV overshoot is already 1.32 V across the nMOS. Ccq comes from bn, which moves
* opposite to bp, and cancels most of the kick on cq. Cout damps the rest on out.
XCcq bn cq cap_cmim w=1.14u l=1.14u $ minimum MIM, about the overlap of XMp3 and XMn3
XCout out vss cap_cmim w=4u l=4u $ 24 fF, about 10 mV less overshoot at the fast corner

* estimated wires
Cwire_out out vss 5f
Cwire_ibias ibias vss 5f
.ends pll_cml2cmos
