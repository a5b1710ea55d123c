clorail_lf preset dither of the acquire move, vc after 20 reference cycles and at the release

* psel as the control logic drives it at 50 MHz, 100 ps edges behind 1 kOhm: tap 3 through the high
* count, the predicted tap for one cycle from 100 ns, 20 cycles of the sigma-delta, release at 520 ns.
* Cases t1 to t3 are taps 0-1, 1-2 and 2-3 at half the span (the taps alternate every cycle), and
* t4 is taps 1-2 at a quarter of it.
.param release=520n

vsupply vdd 0 {vdd}
vpreset preset_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpreset preset_src preset 1k
vhold hold 0 {vdd}

* the filter loaded by a held pump and the regulator input
.subckt dither sel0 sel1 preset vc hold vdd
rsel0 sel0 psel0 1k
rsel1 sel1 psel1 1k
xlf vdd 0 vc preset psel0 psel1 clorail_lf
xbias vdd 0 vdd ib spare1 spare2 clorail_bias
xspare1 spare1 spare1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xspare2 spare2 spare2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcp vdd 0 0 vdd 0 vdd hold 0 0 0 vdd ib vc clorail_cp
cregamp vc 0 20f
.ends

vsel0_01 sel0_01 0 pwl(0n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd}
+ 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 200n 0
+ 200.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n {vdd} 260n {vdd}
+ 260.1n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0 320n 0
+ 320.1n {vdd} 340n {vdd} 340.1n 0 360n 0 360.1n {vdd} 380n {vdd}
+ 380.1n 0 400n 0 400.1n {vdd} 420n {vdd} 420.1n 0 440n 0
+ 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd}
+ 500.1n 0)
vsel1_01 sel1_01 0 pwl(0n {vdd} 100n {vdd} 100.1n 0)
vsel0_12 sel0_12 0 pwl(0n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd} 160n {vdd}
+ 160.1n 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0 220n 0
+ 220.1n {vdd} 240n {vdd} 240.1n 0 260n 0 260.1n {vdd} 280n {vdd}
+ 280.1n 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0 340n 0
+ 340.1n {vdd} 360n {vdd} 360.1n 0 380n 0 380.1n {vdd} 400n {vdd}
+ 400.1n 0 420n 0 420.1n {vdd} 440n {vdd} 440.1n 0 460n 0
+ 460.1n {vdd} 480n {vdd} 480.1n 0 500n 0 500.1n {vdd})
vsel1_12 sel1_12 0 pwl(0n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd}
+ 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 200n 0
+ 200.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n {vdd} 260n {vdd}
+ 260.1n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0 320n 0
+ 320.1n {vdd} 340n {vdd} 340.1n 0 360n 0 360.1n {vdd} 380n {vdd}
+ 380.1n 0 400n 0 400.1n {vdd} 420n {vdd} 420.1n 0 440n 0
+ 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd}
+ 500.1n 0)
vsel0_23 sel0_23 0 pwl(0n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd}
+ 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 200n 0
+ 200.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n {vdd} 260n {vdd}
+ 260.1n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0 320n 0
+ 320.1n {vdd} 340n {vdd} 340.1n 0 360n 0 360.1n {vdd} 380n {vdd}
+ 380.1n 0 400n 0 400.1n {vdd} 420n {vdd} 420.1n 0 440n 0
+ 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd}
+ 500.1n 0)
vsel1_23 sel1_23 0 {vdd}
vsel0_q12 sel0_q12 0 pwl(0n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 220n {vdd}
+ 220.1n 0 240n 0 240.1n {vdd} 300n {vdd} 300.1n 0 320n 0
+ 320.1n {vdd} 380n {vdd} 380.1n 0 400n 0 400.1n {vdd} 460n {vdd}
+ 460.1n 0 480n 0 480.1n {vdd})
vsel1_q12 sel1_q12 0 pwl(0n {vdd} 100n {vdd} 100.1n 0 140n 0 140.1n {vdd} 160n {vdd}
+ 160.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0 300n 0
+ 300.1n {vdd} 320n {vdd} 320.1n 0 380n 0 380.1n {vdd} 400n {vdd}
+ 400.1n 0 460n 0 460.1n {vdd} 480n {vdd} 480.1n 0)

xt1 sel0_01 sel1_01 preset vct1 hold vdd dither
xt2 sel0_12 sel1_12 preset vct2 hold vdd dither
xt3 sel0_23 sel1_23 preset vct3 hold vdd dither
xt4 sel0_q12 sel1_q12 preset vct4 hold vdd dither

.option method=trap
* a 1e15 ohm shunt on every node; the first newton step can otherwise meet
* a singular matrix at the node between two rppd segments
.option rshunt=1e15

.control
tran 50p 1.6u
foreach case 1 2 3 4
  let low = $case - 1
  let duty = 0.5
  set pair = t$case
  if $case = 4
    let low = 1
    let duty = 0.25
  end
  let high = low + 1
  set low = $&low
  set high = $&high

  * taps unloaded, with C1 settled on tap 3 before the move; vc and C1 over the last four cycles
  meas tran tap_low find v(x{$pair}.xlf.tap{$low}) at=90n
  meas tran tap_high find v(x{$pair}.xlf.tap{$high}) at=90n
  meas tran vc_mean avg v(vc{$pair}) from=440n to=520n
  meas tran vc_max max v(vc{$pair}) from=440n to=520n
  meas tran vc_min min v(vc{$pair}) from=440n to=520n
  meas tran c1_mean avg v(x{$pair}.xlf.mid) from=440n to=520n
  meas tran c1_max max v(x{$pair}.xlf.mid) from=440n to=520n
  meas tran c1_min min v(x{$pair}.xlf.mid) from=440n to=520n
  meas tran c1_release find v(x{$pair}.xlf.mid) at=519n
  meas tran vc_release find v(vc{$pair}) at=519n
  meas tran vc_after max v(vc{$pair}) from=520n to=600n
  meas tran vc_after_min min v(vc{$pair}) from=520n to=600n
  meas tran vc_late find v(vc{$pair}) at=1.5u

  * figures in mv
  let target = tap_low + duty*(tap_high - tap_low)
  let target_mv = target*1e3
  let step_mv = (tap_high - tap_low)*1e3
  let vc_mean_error_mv = (vc_mean - target)*1e3
  let c1_mean_error_mv = (c1_mean - target)*1e3
  let release_error_mv = (c1_release - target)*1e3
  let ripple_mv = (vc_max - vc_min)*1e3
  let c1_ripple_mv = (c1_max - c1_min)*1e3
  let release_rise_mv = (vc_after - vc_release)*1e3
  let release_dip_mv = (vc_after_min - vc_release)*1e3
  let settled_error_mv = (vc_late - target)*1e3
  echo "target_mv_{$pair} = $&target_mv"
  echo "step_mv_{$pair} = $&step_mv"
  echo "vc_mean_error_mv_{$pair} = $&vc_mean_error_mv"
  echo "c1_mean_error_mv_{$pair} = $&c1_mean_error_mv"
  echo "release_error_mv_{$pair} = $&release_error_mv"
  echo "ripple_mv_{$pair} = $&ripple_mv"
  echo "c1_ripple_mv_{$pair} = $&c1_ripple_mv"
  echo "release_rise_mv_{$pair} = $&release_rise_mv"
  echo "release_dip_mv_{$pair} = $&release_dip_mv"
  echo "settled_error_mv_{$pair} = $&settled_error_mv"
end
wrdata lf_dither.txt v(vct1) v(vct2) v(vct3) v(vct4) v(xt2.xlf.mid) v(preset)
quit
.endc
.end
