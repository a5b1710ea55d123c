clorail_div highest clock frequency that counts correctly, by bisection for each N and for the prescaler

.param freq=1e9 period={1/freq} code0=0 code1=1 code2=1 code3=0

Vsupply vdd 0 {vdd}
Vclock vdd_clock 0 {vdd}

* clock through a kit buffer, 80 ps source edges
Vsource clock_source 0 PULSE(0 {vdd} {period/2} 80p 80p {period/2-80p} {period})
Xdriver clk clock_source vdd_clock 0 sg13g2_buf_4

Vn0 n0 0 {code0*vdd}
Vn1 n1 0 {code1*vdd}
Vn2 n2 0 {code2*vdd}
Vn3 n3 0 {code3*vdd}
Vreset rstb 0 PWL(0 0 {2*period} 0 {2*period+50p} {vdd})

Xdivider vdd 0 clk n0 n1 n2 n3 rstb fb clk_pre clorail_div

* fb load: a phase detector flop and wiring
Xdetector detector_q detector_qn fb vdd_clock vdd_clock vdd_clock 0 sg13g2_dfrbp_1
Cwire fb 0 10f

* clk_pre load: the logic's counter flop and its route
Xcounter counter_q counter_qn clk_pre counter_qn vdd_clock vdd_clock 0 sg13g2_dfrbp_1
Cwire_pre clk_pre 0 10f

.option method=trap
.tran 20p 60n

.control
foreach n 6 7 8 9 10 11 12
  let b0 = $n - 2*floor($n/2)
  let b1 = floor($n/2) - 2*floor($n/4)
  let b2 = floor($n/4) - 2*floor($n/8)
  let b3 = floor($n/8)
  alterparam code0 = $&b0
  alterparam code1 = $&b1
  alterparam code2 = $&b2
  alterparam code3 = $&b3

  * passing and failing bounds in MHz, 8 halvings give 12 MHz
  let pass = 500
  let fail = 3500
  let trial = 0
  while trial < 8
    let mhz = (pass + fail)/2
    let hertz = mhz*1e6
    alterparam freq = $&hertz
    reset
    let per = 1/hertz
    let step = per/50
    let stop = (16 + 4*$n)*per
    tran $&step $&stop
    let half = v(vdd)[0]/2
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
    let miss = abs((edge2 - edge1)/per - $n) + abs((edge3 - edge2)/per - $n) + abs((edge4 - edge3)/per - $n)
    if miss < 0.1
      let pass = mhz
    else
      let fail = mhz
    end
    let trial = trial + 1
  end
  echo "fmax_mhz_n$n = $&pass"
end

* prescaler: three whole clk_pre periods of exactly 4 clocks, after two to settle
let pass = 500
let fail = 3500
let trial = 0
while trial < 8
  let mhz = (pass + fail)/2
  let hertz = mhz*1e6
  alterparam freq = $&hertz
  reset
  let per = 1/hertz
  let step = per/50
  let stop = 28*per
  tran $&step $&stop
  let half = v(vdd)[0]/2
  let above = v(clk_pre) gt half
  let last = length(above) - 1
  let rises = above[1,last] gt above[0,last-1]
  let count = mean(rises)*length(rises)
  let edge3 = 0
  let edge4 = 0
  let edge5 = 0
  let edge6 = 0
  if count ge 6
    meas tran edge3 when v(clk_pre)=$&half rise=3
    meas tran edge4 when v(clk_pre)=$&half rise=4
    meas tran edge5 when v(clk_pre)=$&half rise=5
    meas tran edge6 when v(clk_pre)=$&half rise=6
  end
  let miss = abs((edge4 - edge3)/per - 4) + abs((edge5 - edge4)/per - 4) + abs((edge6 - edge5)/per - 4)
  if miss < 0.1
    let pass = mhz
  else
    let fail = mhz
  end
  let trial = trial + 1
end
echo "fmax_mhz_pre = $&pass"
.endc

.end
