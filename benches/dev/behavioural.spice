* Behavioural stand-ins for loop development

* bias: ideal currents and gate reference
.subckt pll_bias vdd33 vss en iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok
Ipump vdd33 iref_pump 10u
Iring vdd33 iref_ring 50u
Idiv vdd33 iref_div 25u
Iconv vdd33 iref_conv 25u
Ioutconv vdd33 iref_outconv 25u
Iok vdd33 iref_ok 16.2u
Vgate vgate_ref vss 2.75
Ren en vss 1meg
.ends pll_bias

* regulator: ideal rail
.subckt pll_reg vdd33 vdd vss ref en fast vgate_ref iref_ok vrail rail_ok
Vrail vrail_ideal vss 1.8
Rrail vrail_ideal vrail 1
Eok rail_ok vss vdd vss 1
Rref ref vss 1meg
Ren en vss 1meg
Rfast fast vss 1meg
Rgate vgate_ref vss 275k
Rok iref_ok vss 104k
.ends pll_reg

* detector: tri-state flip-flops with reset delay
.subckt pll_pfd vdd vss ref div rst up upb dn dnb early late ref_lost
Ain [ref div rst] [dref ddiv drst] pfd_adc
Aone one pfd_one
Azero zero pfd_zero
Aup one dref zero reset upq upqb pfd_ff
Adn one ddiv zero reset dnq dnqb pfd_ff
Aboth [upq dnq] both pfd_and
Areset [both drst] reset pfd_or
Aout [upq upqb dnq dnqb] [up upb dn dnb] pfd_dac
Rearly early vss 1k
Rlate late vss 1k
Rlost ref_lost vss 1k
.model pfd_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
.model pfd_ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p ic=0)
.model pfd_and d_and(rise_delay=200p fall_delay=200p)
.model pfd_or d_or(rise_delay=10p fall_delay=10p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.ends pll_pfd

* pump: ideal steered currents
.subckt pll_pump vdd vss up upb dn dnb en ref_lost trim0 trim1 trim2 trim3 trim4 force0 force1 iref vctrl vc1
Bcode code vss V=(v(trim0)>0.6)+2*(v(trim1)>0.6)+4*(v(trim2)>0.6)+8*(v(trim3)>0.6)+16*(v(trim4)>0.6)
Bpump vss vctrl I=2.5u*v(code)*(v(en)>0.6)*(v(ref_lost)<0.6)*((v(up)>0.6)-(v(dn)>0.6))
Riref iref vss 40k
.ends pll_pump

* filter: ideal passives
.subckt pll_filter vctrl vc1 vss
R1 vctrl vc1 12k
C1 vc1 vss 40p
C2 vctrl vss 2.5p
.ends pll_filter

* V-to-I: passes the control voltage on
.subckt pll_vtoi vrail vss vctrl iref tail_a tail_b
Ea tail_a vss vctrl vss 1
Rb tail_b vss 1meg
Riref iref vss 20k
.ends pll_vtoi

* ring: band table and linear gain
.subckt pll_ring vrail vss tail_a tail_b band0 band1 band2 band3 band4 o1p o1n o3p o3n
Bfreq freq vss V=2.05*(0.88/2.05)**(((v(band0)>0.6)+2*(v(band1)>0.6)+4*(v(band2)>0.6)+8*(v(band3)>0.6)+16*(v(band4)>0.6))/31)*(1+0.3125*(v(tail_a)-0.575))
Aosc freq clock ring_osc
Aout [clock clock] [o1p o3p] ring_dac
Aoutb [clockb clockb] [o1n o3n] ring_dac
Ainv clock clockb ring_inv
.model ring_osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model ring_inv d_inverter(rise_delay=1p fall_delay=1p)
.model ring_dac dac_bridge(out_low=1.4 out_high=1.8 out_undef=1.6 t_rise=40p t_fall=40p)
.ends pll_ring

* divide by 4
.subckt pll_div4 vrail vss ibias inp inn outp outn
Bdiff diff vss V=v(inp)-v(inn)
Ain [diff] [clock] div4_adc
Adiv clock q div4_div
Ainv q qb div4_inv
Aout [q qb] [outp outn] div4_dac
Ribias ibias vss 20k
.model div4_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model div4_div d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=10p fall_delay=10p)
.model div4_inv d_inverter(rise_delay=1p fall_delay=1p)
.model div4_dac dac_bridge(out_low=1.4 out_high=1.8 out_undef=1.6 t_rise=40p t_fall=40p)
.ends pll_div4

* converter
.subckt pll_cml2cmos vrail vdd vss ibias inp inn out
Bdiff diff vss V=v(inp)-v(inn)
Ain [diff] [q] conv_adc
Aout [q] [out] conv_dac
Ribias ibias vss 20k
.model conv_adc adc_bridge(in_low=0 in_high=0 rise_delay=20p fall_delay=20p)
.model conv_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.ends pll_cml2cmos

* divide by M, fixed at 8
.subckt pll_divm vdd vss clk ref sel0 sel1 sync out
Ain [clk] [dclk] divm_adc
Adiv dclk q divm_div
Aout [q] [out] divm_dac
Rref ref vss 1meg
.model divm_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model divm_div d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=100p fall_delay=100p)
.model divm_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.ends pll_divm

* output buffer
.subckt pll_outbuf vdd vss in en out
Eout out vss in vss 1
.ends pll_outbuf
