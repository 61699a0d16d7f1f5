* PLL core
.subckt pll_core vdd33 vdd vss ref bias_en reg_en reg_fast pump_en rst
+ force0 force1 trim0 trim1 trim2 trim3 trim4 band0 band1 band2 band3 band4
+ sel0 sel1 sync out_en clk_out cnt_clk div_clk early late ref_lost rail_ok vctrl

* bias and rail
Xbias vdd33 vss bias_en iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias
Xreg vdd33 vdd vss ref reg_en reg_fast vgate_ref iref_ok vrail rail_ok pll_reg

* detector, pump, filter
Xpfd vdd vss ref div_clk rst up upb dn dnb early late ref_lost pll_pfd
Xpump vdd vss up upb dn dnb pump_en ref_lost trim0 trim1 trim2 trim3 trim4 force0 force1
+ iref_pump vctrl vc1 pll_pump
Xfilter vctrl vc1 vss pll_filter

* oscillator
Xvtoi vrail vss vctrl iref_ring tail_a tail_b pll_vtoi
Xring vrail vss tail_a tail_b band0 band1 band2 band3 band4 o1p o1n o3p o3n pll_ring

* feedback divider
Xdiv4 vrail vss iref_div o1p o1n q4p q4n pll_div4
Xconv vrail vdd vss iref_conv q4p q4n cnt_clk pll_cml2cmos
Xdivm vdd vss cnt_clk ref sel0 sel1 sync div_clk pll_divm

* output path
Xoutconv vrail vdd vss iref_outconv o3p o3n clk_int pll_cml2cmos
Xoutbuf vdd vss clk_int out_en clk_out pll_outbuf
.ends pll_core
