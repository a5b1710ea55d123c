clorail ring start from its DC point, its stage gains there and its response to a small and a full kick
.param vc_set=0.55 b0=1 b1=0 b2=0 ring_ic=0.3

vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 0.5
lsup vdd_l vdd 1n
ven en_src 0 {vdd}
ren en_src en 1k
vff ff_src 0 {vdd}
rff ff_src ff_en 1k
vb0 b0_src 0 {b0*vdd}
rb0 b0_src band0 1k
vb1 b1_src 0 {b1*vdd}
rb1 b1_src band1 1k
vb2 b2_src 0 {b2*vdd}
rb2 b2_src band2 1k
vctl vc_src 0 {vc_set}
rctl vc_src vc 1k
cctl vc 0 80p

xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
xreg vdd 0 vc vreg gate ff_en en ib_reg clorail_regamp
xosc vdd 0 gate vreg band0 band1 band2 osc oscb clorail_osc
xbuf vdd 0 vreg osc oscb ib_buf clk_pll clorail_lvlbuf
xload clk_pll nc_load vdd 0 sg13g2_buf_2
cload clk_pll 0 15f
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* ring1 is held at ring_ic for the transient's initial point, then let go
.ic v(xosc.ring1)={ring_ic}
.option method=trap

.control
op
let vreg_op = v(vreg)
let ring1 = v(xosc.ring1)
let ring2 = v(xosc.ring2)
let ring3 = v(xosc.ring3)
let supply_ua = -i(vsup)*1e6
echo vreg_op = $&vreg_op
echo ring1_op = $&ring1
echo ring2_op = $&ring2
echo ring3_op = $&ring3
echo supply_op_ua = $&supply_ua
set r1 = $&ring1
set r2 = $&ring2
set r3 = $&ring3

* a 70 uV kick (kT/C of a ring node at -40 C) and a full kick to vss (-1)
foreach kick 70 -1
  let hold = $r1 + $kick*1u
  if $kick < 0
    let hold = 0
  end
  alterparam ring_ic = $&hold
  reset
  tran 20p 300n 0 20p
  meas tran late_max max v(xosc.ring1) from=250n to=300n
  meas tran late_min min v(xosc.ring1) from=250n to=300n
  let late_mv = (late_max - late_min)*1e3
  if $kick < 0
    echo "swing_late_mv_full_kick = $&late_mv"
  else
    let up30 = $r1 + 30m
    meas tran t30 when v(xosc.ring1)=$&up30 cross=1
    let start_ns = t30*1e9
    echo "swing_late_mv_kick{$kick}uv = $&late_mv"
    echo "start_30mv_ns_kick{$kick}uv = $&start_ns"
  end
  if $kick = 70
    * stage gains from the held point, ring1 to ring2 and ring2 to ring3
    let a1 = (v(xosc.ring2)[0] - $r2)/(v(xosc.ring1)[0] - $r1)
    let a2 = (v(xosc.ring3)[0] - $r3)/(v(xosc.ring2)[0] - $r2)
    echo stage_gain_1 = $&a1
    echo stage_gain_2 = $&a2
  end
end
quit
.endc
.end
