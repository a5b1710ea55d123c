* behavioural stand-ins for the leaf cells, same ports, for closing the loop
* before the transistor cells; never part of the IP

.subckt clorail_bias vdd vss en ib_cp ib_reg ib_buf
icp vdd ib_cp 10u
ireg vdd ib_reg 10u
ibuf vdd ib_buf 10u
.ends clorail_bias

.subckt clorail_pfd vdd vss ref fb rst up upb dn dnb
aref [ref fb rst] [dref dfb drst] adc
aone one_d high
aup one_d dref null_s rst_d upd null_up dff
adn one_d dfb null_s rst_d dnd null_dn dff
aand [upd dnd] rst_a and
adly rst_a rst_l dly
aor [rst_l drst] rst_d or
aout [upd dnd] [up dn] dac
abarup upd upbd inv
abardn dnd dnbd inv
aoutb [upbd dnbd] [upb dnb] dac
.model adc adc_bridge(in_low=0.5 in_high=0.7)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model high d_pullup
.model dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
.model and d_and(rise_delay=50p fall_delay=50p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model dly d_buffer(rise_delay=149p fall_delay=49p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.ends clorail_pfd

.subckt clorail_cp vdd vss up upb dn dnb hold trim0 trim1 trim2 trim3 ib out
.param icp=17u
rib ib vss 50k
bpump vss out i={icp*(0.5+(8*(v(trim3)>0.6)+4*(v(trim2)>0.6)+2*(v(trim1)>0.6)+(v(trim0)>0.6))/15)
+ *((v(up)>0.6)-(v(dn)>0.6))*(v(hold)<0.6)}
.ends clorail_cp

.subckt clorail_lf vdd vss vc preset psel0 psel1
r1 vc n1 6.5k
c1 n1 vss 80p
c2 vc vss 1.5p
.ends clorail_lf

.subckt clorail_regamp vdd vss vc vreg gate ff_en en ib
ereg vreg vss vc vss {1/0.75}
rg gate vss 1meg
rib ib vss 50k
.ends clorail_regamp

* f = f0 + kvreg (vreg - vreg0), band steps of 13%
.subckt clorail_osc vdd vss gate vreg band0 band1 band2 osc oscb
.param f0=600meg kvreg=1.05g vreg0=0.8667
bf fghz vss v={(f0*pow(0.87,(v(band0)>0.6)+2*(v(band1)>0.6)+4*(v(band2)>0.6)-3)+kvreg*(v(vreg)-vreg0))/1e9}
aosc fghz oscd vco
aout [oscd] [osc] dac
abar oscd oscbd inv
aoutb [oscbd] [oscb] dac
.model vco d_osc(cntl_array=[0 10] freq_array=[1e6 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.ends clorail_osc

.subckt clorail_lvlbuf vdd vss vreg osc oscb ib clk_pll
rib ib vss 50k
bout clk_pll vss v={v(vdd)*(0.5+0.5*tanh(40*(v(osc)-v(oscb))))}
.ends clorail_lvlbuf

.subckt clorail_div vdd vss clk n0 n1 n2 n3 rstb fb clk_pre
aclk [clk] [clkd] adc
adiv clkd fbd div
apre clkd pred pre
aout [fbd pred] [fb clk_pre] dac
.model adc adc_bridge(in_low=0.5 in_high=0.7)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model div d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=50p fall_delay=50p)
.model pre d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=50p fall_delay=50p)
.ends clorail_div
