clorail_div count at each corner limit, power, clk-to-fb delay, and clk_pre while the divider is held

.param freq=1e9 period={1/freq} code0=0 code1=1 code2=1 code3=0 release={2*period}

Vsupply vdd 0 {vdd}
Vclock vdd_clock 0 {vdd}

* clock through a kit buffer, 80 ps source edges
Vsource clock_source 0 PULSE(0 {vdd} {period/2} 80p 80p {period/2-80p} {period})
Xdriver clk clock_source vdd_clock 0 sg13g2_buf_4

Vn0 n0 0 {code0*vdd}
Vn1 n1 0 {code1*vdd}
Vn2 n2 0 {code2*vdd}
Vn3 n3 0 {code3*vdd}
Vreset rstb 0 PWL(0 0 {release} 0 {release+100p} {vdd})

Xdivider vdd 0 clk n0 n1 n2 n3 rstb fb clk_pre clorail_div

* fb load: a phase detector flop and wiring
Xdetector detector_q detector_qn fb vdd_clock vdd_clock vdd_clock 0 sg13g2_dfrbp_1
Cwire fb 0 10f

* clk_pre load: the logic's counter flop and its route
Xcounter counter_q counter_qn clk_pre counter_qn vdd_clock vdd_clock 0 sg13g2_dfrbp_1
Cwire_pre clk_pre 0 10f

.option method=trap klu
.tran 20p 60n

.control
foreach n 6 7 11 12
  let b0 = $n - 2*floor($n/2)
  let b1 = floor($n/2) - 2*floor($n/4)
  let b2 = floor($n/4) - 2*floor($n/8)
  let b3 = floor($n/8)
  alterparam code0 = $&b0
  alterparam code1 = $&b1
  alterparam code2 = $&b2
  alterparam code3 = $&b3
  foreach mhz 600 800 1000 1200
    alterparam freq = {$mhz*1e6}
    reset
    let per = 1/($mhz*1e6)
    let step = per/50
    let stop = (16 + 4*$n)*per
    tran $&step $&stop
    let half = v(vdd)[0]/2

    * three whole fb periods after the first load
    * count the rises before any meas, because a failed meas stops the run
    let above = v(fb) gt half
    let last = length(above) - 1
    let rises = above[1,last] gt above[0,last-1]
    let count = mean(rises)*length(rises)
    let edge1 = 0
    let edge2 = 0
    let edge3 = 0
    let edge4 = 0
    if count ge 4
      meas tran edge1 when v(fb)=$&half rise=1
      meas tran edge2 when v(fb)=$&half rise=2
      meas tran edge3 when v(fb)=$&half rise=3
      meas tran edge4 when v(fb)=$&half rise=4
    end
    let ratio_first = (edge2 - edge1)/per
    let ratio_second = (edge3 - edge2)/per
    let ratio_third = (edge4 - edge3)/per
    let ratio_min = min(ratio_first, min(ratio_second, ratio_third))
    let ratio_max = max(ratio_first, max(ratio_second, ratio_third))
    echo "ratio_min_n{$n}_mhz$mhz = $&ratio_min"
    echo "ratio_max_n{$n}_mhz$mhz = $&ratio_max"

    if $mhz = 600 and count ge 4
      let clock_before = edge3 - per
      let clock_edge = 0
      meas tran clock_edge when v(clk)=$&half rise=1 td=$&clock_before
      let delay = (edge3 - clock_edge)*1e12
      let fb_fall = 0
      meas tran fb_fall when v(fb)=$&half fall=1 td=$&edge3
      let width = (fb_fall - edge3)/per
      meas tran current avg i(vsupply) from=$&edge2 to=$&edge4
      let power = -current*v(vdd)[0]*1e6
      echo "clk_to_fb_ps_n$n = $&delay"
      echo "fb_high_periods_n$n = $&width"
      echo "power_uw_n{$n}_mhz600 = $&power"
    end
  end
end

* rstb held low for the whole run at N = 12 and 1200 MHz: fb must stay low and clk_pre must count by 4
alterparam release = 1
alterparam freq = 1.2e9
reset
let per = 1/1.2e9
let step = per/50
let stop = 40*per
tran $&step $&stop
let half = v(vdd)[0]/2
let above = v(fb) gt half
let fb_high = mean(above)
let above = v(clk_pre) gt half
let last = length(above) - 1
let rises = above[1,last] gt above[0,last-1]
let count = mean(rises)*length(rises)
let pre_first = 0
let pre_last = 0
if count ge 6
  meas tran pre_first when v(clk_pre)=$&half rise=2
  meas tran pre_last when v(clk_pre)=$&half rise=6
end
let pre_period = (pre_last - pre_first)/(4*per)
echo "held_fb_high_share = $&fb_high"
echo "held_pre_period_clocks = $&pre_period"
.endc

.end
