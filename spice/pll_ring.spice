* CML ring oscillator
.subckt pll_ring vrail vss tail_a tail_b band0 band1 band2 band3 band4 o1p o1n o3p o3n
* Junction areas and perimeters of multi-finger devices are totals: w*0.34u and 2*(w+ng*0.34u).

* stage 1
XQs1p o1n o4n es1 vss npn13G2 Nx=1 ; signal pair, 1 mA near peak fT
XQs1n o1p o4p es1 vss npn13G2 Nx=1
XQx1p o1n o1p ex1 vss npn13G2 Nx=1 ; cross pair, same size as the signal pair
XQx1n o1p o1n ex1 vss npn13G2 Nx=1
XRl1p vrail o1p vss rppd w=2u l=2.9u b=0 ; 400 ohm, 0.4 V swing at 1 mA
XRl1n vrail o1n vss rppd w=2u l=2.9u b=0
XMs1 es1 tail_a vss vss sg13_lv_nmos w=17.6u l=0.5u ng=4 ad=5.984p as=5.984p pd=37.92u ps=37.92u ; signal tail, 0.55 of the V-to-I diode, long for flicker noise
XMx1 ex1 tail_b vss vss sg13_lv_nmos w=17.6u l=0.5u ng=4 ad=5.984p as=5.984p pd=37.92u ps=37.92u ; cross tail, 0.55 of the V-to-I diode

* stage 2
XQs2p o2n o1p es2 vss npn13G2 Nx=1 ; signal pair, 1 mA near peak fT
XQs2n o2p o1n es2 vss npn13G2 Nx=1
XQx2p o2n o2p ex2 vss npn13G2 Nx=1 ; cross pair, same size as the signal pair
XQx2n o2p o2n ex2 vss npn13G2 Nx=1
XRl2p vrail o2p vss rppd w=2u l=2.9u b=0 ; 400 ohm, 0.4 V swing at 1 mA
XRl2n vrail o2n vss rppd w=2u l=2.9u b=0
XMs2 es2 tail_a vss vss sg13_lv_nmos w=17.6u l=0.5u ng=4 ad=5.984p as=5.984p pd=37.92u ps=37.92u ; signal tail, 0.55 of the V-to-I diode, long for flicker noise
XMx2 ex2 tail_b vss vss sg13_lv_nmos w=17.6u l=0.5u ng=4 ad=5.984p as=5.984p pd=37.92u ps=37.92u ; cross tail, 0.55 of the V-to-I diode

* stage 3
XQs3p o3n o2p es3 vss npn13G2 Nx=1 ; signal pair, 1 mA near peak fT
XQs3n o3p o2n es3 vss npn13G2 Nx=1
XQx3p o3n o3p ex3 vss npn13G2 Nx=1 ; cross pair, same size as the signal pair
XQx3n o3p o3n ex3 vss npn13G2 Nx=1
XRl3p vrail o3p vss rppd w=2u l=2.9u b=0 ; 400 ohm, 0.4 V swing at 1 mA
XRl3n vrail o3n vss rppd w=2u l=2.9u b=0
XMs3 es3 tail_a vss vss sg13_lv_nmos w=17.6u l=0.5u ng=4 ad=5.984p as=5.984p pd=37.92u ps=37.92u ; signal tail, 0.55 of the V-to-I diode, long for flicker noise
XMx3 ex3 tail_b vss vss sg13_lv_nmos w=17.6u l=0.5u ng=4 ad=5.984p as=5.984p pd=37.92u ps=37.92u ; cross tail, 0.55 of the V-to-I diode

* stage 4
XQs4p o4n o3p es4 vss npn13G2 Nx=1 ; signal pair, 1 mA near peak fT
XQs4n o4p o3n es4 vss npn13G2 Nx=1
XQx4p o4n o4p ex4 vss npn13G2 Nx=1 ; cross pair, same size as the signal pair
XQx4n o4p o4n ex4 vss npn13G2 Nx=1
XRl4p vrail o4p vss rppd w=2u l=2.9u b=0 ; 400 ohm, 0.4 V swing at 1 mA
XRl4n vrail o4n vss rppd w=2u l=2.9u b=0
XMs4 es4 tail_a vss vss sg13_lv_nmos w=17.6u l=0.5u ng=4 ad=5.984p as=5.984p pd=37.92u ps=37.92u ; signal tail, 0.55 of the V-to-I diode, long for flicker noise
XMx4 ex4 tail_b vss vss sg13_lv_nmos w=17.6u l=0.5u ng=4 ad=5.984p as=5.984p pd=37.92u ps=37.92u ; cross tail, 0.55 of the V-to-I diode

* bands on every output
XCf_o1p o1p vss cap_cmim w=9u l=6.4u ; fixed load, centres the bands on the drawn ring
XCb0_o1p o1p bb0_o1p cap_cmim w=1.15u l=4.6u ; band bit 0
XMb0_o1p bb0_o1p band0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; switch, R*C the same on every bit
XMk0_o1p bb0_o1p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb1_o1p o1p bb1_o1p cap_cmim w=2.3u l=4.6u ; band bit 1
XMb1_o1p bb1_o1p band1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; switch, R*C the same on every bit
XMk1_o1p bb1_o1p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb2_o1p o1p bb2_o1p cap_cmim w=4.6u l=4.6u ; band bit 2
XMb2_o1p bb2_o1p band2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.632p as=1.632p pd=10.96u ps=10.96u ; switch, R*C the same on every bit
XMk2_o1p bb2_o1p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb3_o1p o1p bb3_o1p cap_cmim w=9.2u l=4.6u ; band bit 3
XMb3_o1p bb3_o1p band3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=3.264p as=3.264p pd=21.92u ps=21.92u ; switch, R*C the same on every bit
XMk3_o1p bb3_o1p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb4_o1p o1p bb4_o1p cap_cmim w=18.4u l=4.6u ; band bit 4
XMb4_o1p bb4_o1p band4 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=6.528p as=6.528p pd=43.84u ps=43.84u ; switch, R*C the same on every bit
XMk4_o1p bb4_o1p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss

XCf_o1n o1n vss cap_cmim w=9u l=6.4u ; fixed load, centres the bands on the drawn ring
XCb0_o1n o1n bb0_o1n cap_cmim w=1.15u l=4.6u ; band bit 0
XMb0_o1n bb0_o1n band0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; switch, R*C the same on every bit
XMk0_o1n bb0_o1n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb1_o1n o1n bb1_o1n cap_cmim w=2.3u l=4.6u ; band bit 1
XMb1_o1n bb1_o1n band1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; switch, R*C the same on every bit
XMk1_o1n bb1_o1n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb2_o1n o1n bb2_o1n cap_cmim w=4.6u l=4.6u ; band bit 2
XMb2_o1n bb2_o1n band2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.632p as=1.632p pd=10.96u ps=10.96u ; switch, R*C the same on every bit
XMk2_o1n bb2_o1n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb3_o1n o1n bb3_o1n cap_cmim w=9.2u l=4.6u ; band bit 3
XMb3_o1n bb3_o1n band3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=3.264p as=3.264p pd=21.92u ps=21.92u ; switch, R*C the same on every bit
XMk3_o1n bb3_o1n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb4_o1n o1n bb4_o1n cap_cmim w=18.4u l=4.6u ; band bit 4
XMb4_o1n bb4_o1n band4 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=6.528p as=6.528p pd=43.84u ps=43.84u ; switch, R*C the same on every bit
XMk4_o1n bb4_o1n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss

XCf_o2p o2p vss cap_cmim w=9u l=6.4u ; fixed load, centres the bands on the drawn ring
XCb0_o2p o2p bb0_o2p cap_cmim w=1.15u l=4.6u ; band bit 0
XMb0_o2p bb0_o2p band0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; switch, R*C the same on every bit
XMk0_o2p bb0_o2p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb1_o2p o2p bb1_o2p cap_cmim w=2.3u l=4.6u ; band bit 1
XMb1_o2p bb1_o2p band1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; switch, R*C the same on every bit
XMk1_o2p bb1_o2p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb2_o2p o2p bb2_o2p cap_cmim w=4.6u l=4.6u ; band bit 2
XMb2_o2p bb2_o2p band2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.632p as=1.632p pd=10.96u ps=10.96u ; switch, R*C the same on every bit
XMk2_o2p bb2_o2p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb3_o2p o2p bb3_o2p cap_cmim w=9.2u l=4.6u ; band bit 3
XMb3_o2p bb3_o2p band3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=3.264p as=3.264p pd=21.92u ps=21.92u ; switch, R*C the same on every bit
XMk3_o2p bb3_o2p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb4_o2p o2p bb4_o2p cap_cmim w=18.4u l=4.6u ; band bit 4
XMb4_o2p bb4_o2p band4 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=6.528p as=6.528p pd=43.84u ps=43.84u ; switch, R*C the same on every bit
XMk4_o2p bb4_o2p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss

XCf_o2n o2n vss cap_cmim w=9u l=6.4u ; fixed load, centres the bands on the drawn ring
XCb0_o2n o2n bb0_o2n cap_cmim w=1.15u l=4.6u ; band bit 0
XMb0_o2n bb0_o2n band0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; switch, R*C the same on every bit
XMk0_o2n bb0_o2n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb1_o2n o2n bb1_o2n cap_cmim w=2.3u l=4.6u ; band bit 1
XMb1_o2n bb1_o2n band1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; switch, R*C the same on every bit
XMk1_o2n bb1_o2n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb2_o2n o2n bb2_o2n cap_cmim w=4.6u l=4.6u ; band bit 2
XMb2_o2n bb2_o2n band2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.632p as=1.632p pd=10.96u ps=10.96u ; switch, R*C the same on every bit
XMk2_o2n bb2_o2n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb3_o2n o2n bb3_o2n cap_cmim w=9.2u l=4.6u ; band bit 3
XMb3_o2n bb3_o2n band3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=3.264p as=3.264p pd=21.92u ps=21.92u ; switch, R*C the same on every bit
XMk3_o2n bb3_o2n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb4_o2n o2n bb4_o2n cap_cmim w=18.4u l=4.6u ; band bit 4
XMb4_o2n bb4_o2n band4 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=6.528p as=6.528p pd=43.84u ps=43.84u ; switch, R*C the same on every bit
XMk4_o2n bb4_o2n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss

XCf_o3p o3p vss cap_cmim w=9u l=6.4u ; fixed load, centres the bands on the drawn ring
XCb0_o3p o3p bb0_o3p cap_cmim w=1.15u l=4.6u ; band bit 0
XMb0_o3p bb0_o3p band0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; switch, R*C the same on every bit
XMk0_o3p bb0_o3p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb1_o3p o3p bb1_o3p cap_cmim w=2.3u l=4.6u ; band bit 1
XMb1_o3p bb1_o3p band1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; switch, R*C the same on every bit
XMk1_o3p bb1_o3p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb2_o3p o3p bb2_o3p cap_cmim w=4.6u l=4.6u ; band bit 2
XMb2_o3p bb2_o3p band2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.632p as=1.632p pd=10.96u ps=10.96u ; switch, R*C the same on every bit
XMk2_o3p bb2_o3p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb3_o3p o3p bb3_o3p cap_cmim w=9.2u l=4.6u ; band bit 3
XMb3_o3p bb3_o3p band3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=3.264p as=3.264p pd=21.92u ps=21.92u ; switch, R*C the same on every bit
XMk3_o3p bb3_o3p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb4_o3p o3p bb4_o3p cap_cmim w=18.4u l=4.6u ; band bit 4
XMb4_o3p bb4_o3p band4 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=6.528p as=6.528p pd=43.84u ps=43.84u ; switch, R*C the same on every bit
XMk4_o3p bb4_o3p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss

XCf_o3n o3n vss cap_cmim w=9u l=6.4u ; fixed load, centres the bands on the drawn ring
XCb0_o3n o3n bb0_o3n cap_cmim w=1.15u l=4.6u ; band bit 0
XMb0_o3n bb0_o3n band0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; switch, R*C the same on every bit
XMk0_o3n bb0_o3n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb1_o3n o3n bb1_o3n cap_cmim w=2.3u l=4.6u ; band bit 1
XMb1_o3n bb1_o3n band1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; switch, R*C the same on every bit
XMk1_o3n bb1_o3n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb2_o3n o3n bb2_o3n cap_cmim w=4.6u l=4.6u ; band bit 2
XMb2_o3n bb2_o3n band2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.632p as=1.632p pd=10.96u ps=10.96u ; switch, R*C the same on every bit
XMk2_o3n bb2_o3n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb3_o3n o3n bb3_o3n cap_cmim w=9.2u l=4.6u ; band bit 3
XMb3_o3n bb3_o3n band3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=3.264p as=3.264p pd=21.92u ps=21.92u ; switch, R*C the same on every bit
XMk3_o3n bb3_o3n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb4_o3n o3n bb4_o3n cap_cmim w=18.4u l=4.6u ; band bit 4
XMb4_o3n bb4_o3n band4 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=6.528p as=6.528p pd=43.84u ps=43.84u ; switch, R*C the same on every bit
XMk4_o3n bb4_o3n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss

XCf_o4p o4p vss cap_cmim w=9u l=6.4u ; fixed load, centres the bands on the drawn ring
XCb0_o4p o4p bb0_o4p cap_cmim w=1.15u l=4.6u ; band bit 0
XMb0_o4p bb0_o4p band0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; switch, R*C the same on every bit
XMk0_o4p bb0_o4p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb1_o4p o4p bb1_o4p cap_cmim w=2.3u l=4.6u ; band bit 1
XMb1_o4p bb1_o4p band1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; switch, R*C the same on every bit
XMk1_o4p bb1_o4p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb2_o4p o4p bb2_o4p cap_cmim w=4.6u l=4.6u ; band bit 2
XMb2_o4p bb2_o4p band2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.632p as=1.632p pd=10.96u ps=10.96u ; switch, R*C the same on every bit
XMk2_o4p bb2_o4p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb3_o4p o4p bb3_o4p cap_cmim w=9.2u l=4.6u ; band bit 3
XMb3_o4p bb3_o4p band3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=3.264p as=3.264p pd=21.92u ps=21.92u ; switch, R*C the same on every bit
XMk3_o4p bb3_o4p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb4_o4p o4p bb4_o4p cap_cmim w=18.4u l=4.6u ; band bit 4
XMb4_o4p bb4_o4p band4 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=6.528p as=6.528p pd=43.84u ps=43.84u ; switch, R*C the same on every bit
XMk4_o4p bb4_o4p vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss

XCf_o4n o4n vss cap_cmim w=9u l=6.4u ; fixed load, centres the bands on the drawn ring
XCb0_o4n o4n bb0_o4n cap_cmim w=1.15u l=4.6u ; band bit 0
XMb0_o4n bb0_o4n band0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; switch, R*C the same on every bit
XMk0_o4n bb0_o4n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb1_o4n o4n bb1_o4n cap_cmim w=2.3u l=4.6u ; band bit 1
XMb1_o4n bb1_o4n band1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; switch, R*C the same on every bit
XMk1_o4n bb1_o4n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb2_o4n o4n bb2_o4n cap_cmim w=4.6u l=4.6u ; band bit 2
XMb2_o4n bb2_o4n band2 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ad=1.632p as=1.632p pd=10.96u ps=10.96u ; switch, R*C the same on every bit
XMk2_o4n bb2_o4n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb3_o4n o4n bb3_o4n cap_cmim w=9.2u l=4.6u ; band bit 3
XMb3_o4n bb3_o4n band3 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 ad=3.264p as=3.264p pd=21.92u ps=21.92u ; switch, R*C the same on every bit
XMk3_o4n bb3_o4n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss
XCb4_o4n o4n bb4_o4n cap_cmim w=18.4u l=4.6u ; band bit 4
XMb4_o4n bb4_o4n band4 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 ad=6.528p as=6.528p pd=43.84u ps=43.84u ; switch, R*C the same on every bit
XMk4_o4n bb4_o4n vrail vss vss sg13_hv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; bleeder, holds an off plate near vss

.ends pll_ring
