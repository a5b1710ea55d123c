clorail_lvlbuf duty cycle, power and input load over vreg and ring frequency

* osc and oscb come from complementary pulse sources (80 ps edges, 0 to vreg) behind 1 kohm
* ib from the bias cell, its other outputs sunk as the pump and regulator sink them
.param vreg=0.73 freq=600e6 period={1/freq}

Vsupply vdd 0 {vdd}
Vdivider vdd_div 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vreg vreg 0 {vreg}

Vosc osc_source 0 PULSE(0 {vreg} {period/2} 80p 80p {period/2-80p} {period})
Voscb oscb_source 0 PULSE({vreg} 0 {period/2} 80p 80p {period/2-80p} {period})
Rosc osc_source osc 1k
Roscb oscb_source oscb 1k
Ven en 0 {vdd}
Xbias vdd_bias 0 en ib_cp ib_reg ib_buf clorail_bias
Vmeter_ib ib_buf ib 0
Xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xreg_load ib_reg ib_reg 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

Xbuffer vdd 0 vreg osc oscb ib clk_pll clorail_lvlbuf

* load: the divider at N = 12 and 30 fF of mux and wiring
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 {vdd}
Vn3 n3 0 {vdd}
Vreset rstb 0 PWL(0 0 2n 0 2.1n {vdd})
Xdivider vdd_div 0 clk_pll n0 n1 n2 n3 rstb fb clk_pre clorail_div
Cmux clk_pll 0 30f
Cfb fb 0 10f
Cpre clk_pre 0 10f

.option method=trap
.tran 10p 50n

.control
foreach mv 730 850 1000
  foreach mhz 300 600 820
    alterparam vreg = {$mv/1000}
    alterparam freq = {$mhz*1e6}
    reset
    let per = 1/($mhz*1e6)
    let step = per/100
    let stop = 40*per
    tran $&step $&stop
    let half = v(vdd)[0]/2

    * pulse widths over ten cycles after settling
    let high = 1
    let low = 1
    let k = 25
    while k < 35
      let rise1 = 0
      let fall1 = 0
      let rise2 = 0
      meas tran rise1 when v(clk_pll)=$&half rise=$&k
      meas tran fall1 when v(clk_pll)=$&half fall=$&k
      let k = k + 1
      meas tran rise2 when v(clk_pll)=$&half rise=$&k
      let width = fall1 - rise1
      if width < 0
        let width = width + per
      end
      let high = min(high, width/(rise2 - rise1))
      let low = min(low, 1 - width/(rise2 - rise1))
    end

    * supply power and charge into osc on one falling edge
    let from = 20*per
    let edge = 30*per - 20e-12
    let after = 30*per + 250e-12
    meas tran current avg i(vsupply) from=$&from to=$&stop
    meas tran charge integ i(vosc) from=$&edge to=$&after
    let power = -current*v(vdd)[0]*1e6
    let osc_load = charge/($mv/1000)*1e15
    let high = high*100
    let low = low*100
    echo "duty_high_pct_vreg{$mv}_mhz$mhz = $&high"
    echo "duty_low_pct_vreg{$mv}_mhz$mhz = $&low"
    echo "power_uw_vreg{$mv}_mhz$mhz = $&power"
    echo "osc_load_ff_vreg{$mv}_mhz$mhz = $&osc_load"
  end
end
.endc

.end
