Reach of the drawn ring

.include "$ROOT/spice/pll_bias.spice"
.include "$ROOT/spice/pll_reg.spice"
.include "$ROOT/spice/pll_vtoi.spice"
.include "$ROOT/spice/pll_div4.spice"
.include "$ROOT/spice/pll_cml2cmos.spice"

.option method=trap

* supplies
Vdd33 vdd33 0 {vdd33}
Vdd vdd 0 {vdd}

* enables and the 48 MHz reference through kit buffers
* The refresh switch is held closed through the operating point and released at 2 ns.
Ven_s en_s 0 {vdd}
XBen en en_s vdd 0 sg13g2_buf_2
Vfast_s fast_s 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
XBfast fast fast_s vdd 0 sg13g2_buf_2
Vref_s ref_s 0 PULSE(0 {vdd} 5n 100p 100p 10.317n 20.833n)
XBref ref ref_s vdd 0 sg13g2_buf_2

* bias and rail
Xbias vdd33 0 en iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias
Xreg vdd33 vdd 0 ref en fast vgate_ref iref_ok vrail rail_ok pll_reg
XMpump iref_pump iref_pump 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* oscillator in its fastest band, code 0
Xvtoi vrail 0 vctrl iref_ring tail_a tail_b pll_vtoi
Xring vrail 0 tail_a tail_b band0 band1 band2 band3 band4 o1p o1n o3p o3n pll_ring
XBband0 band0 0 vdd 0 sg13g2_buf_2
XBband1 band1 0 vdd 0 sg13g2_buf_2
XBband2 band2 0 vdd 0 sg13g2_buf_2
XBband3 band3 0 vdd 0 sg13g2_buf_2
XBband4 band4 0 vdd 0 sg13g2_buf_2

* next stages
Xdiv4 vrail 0 iref_div o1p o1n q4p q4n pll_div4
Xconv vrail vdd 0 iref_conv q4p q4n cnt_clk pll_cml2cmos
Xoutconv vrail vdd 0 iref_outconv o3p o3n clk_int pll_cml2cmos
XLcnt cnt_load cnt_clk vdd 0 sg13g2_inv_1
XLout out_load clk_int vdd 0 sg13g2_inv_4

* control voltage at the top of the window, through a 180 Ohm source
Vset vset 0 0.8
XRset vset vctrl 0 rppd w=4u l=2.6u b=0

* Take the step from the fastest band at the fast corner (about 2.9 GHz), 69 steps a cycle.
.tran 5p 16n 0 5p

* ten periods of stage 3 after the rail and tails settle
.meas tran t_first WHEN v(o3p)=v(o3n) RISE=1 TD=10n
.meas tran t_last WHEN v(o3p)=v(o3n) RISE=11 TD=10n
.meas tran f_max_mhz PARAM='10/(t_last-t_first)/1e6'
.meas tran rail_v AVG v(vrail) FROM=10n TO=16n
.end
