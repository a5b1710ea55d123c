clorail_pfd pulse widths for ref leading, fb leading and equal phase, and the hold of rst

.param period=20n lead=1n edge=100p
vsupply vdd 0 {vdd}

* ref leads fb by 1 ns
vref1 r1 0 pulse(0 {vdd} {5n} {edge} {edge} {period/2-edge} {period})
vfb1 f1 0 pulse(0 {vdd} {5n+lead} {edge} {edge} {period/2-edge} {period})
* fb leads ref by 1 ns
vref2 r2 0 pulse(0 {vdd} {5n+lead} {edge} {edge} {period/2-edge} {period})
vfb2 f2 0 pulse(0 {vdd} {5n} {edge} {edge} {period/2-edge} {period})
* ref leads by 12 ns, so its clock is low again when fb arrives
vref4 r4 0 pulse(0 {vdd} {5n} {edge} {edge} {period/2-edge} {period})
vfb4 f4 0 pulse(0 {vdd} {17n} {edge} {edge} {period/2-edge} {period})
* equal phase
vref3 r3 0 pulse(0 {vdd} {5n} {edge} {edge} {period/2-edge} {period})
vfb3 f3 0 pulse(0 {vdd} {5n} {edge} {edge} {period/2-edge} {period})
* ref leads by 12 ns, rst rises while up is high and holds it from 9 to 40 ns
vref5 r5 0 pulse(0 {vdd} {5n} {edge} {edge} {period/2-edge} {period})
vfb5 f5 0 pulse(0 {vdd} {17n} {edge} {edge} {period/2-edge} {period})
vrst5 rst5_src 0 pwl(0 0 9n 0 {9n+edge} {vdd} 40n {vdd} {40n+edge} 0)
rrst5 rst5_src rst5_in 100
xbufrst5 rst5 rst5_in vdd 0 sg13g2_buf_1
xtielo rst_lo vdd 0 sg13g2_tielo

* each detector drives its pump, whose output is held at 0.65 V
.subckt leg r f rst up upb dn dnb out vdd
rref r rb 100
rfb f fb 100
xbufref ref rb vdd 0 sg13g2_buf_1
xbuffb fbin fb vdd 0 sg13g2_buf_1
xpfd vdd 0 ref fbin rst up upb dn dnb clorail_pfd
xbias vdd 0 vdd ib spare1 spare2 clorail_bias
xspare1 spare1 spare1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xspare2 spare2 spare2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcp vdd 0 up upb dn dnb 0 0 0 0 vdd ib out clorail_cp
.ends

vout1 o1 0 0.65
vout2 o2 0 0.65
vout3 o3 0 0.65
xlead r1 f1 rst_lo up1 upb1 dn1 dnb1 o1 vdd leg
xlag r2 f2 rst_lo up2 upb2 dn2 dnb2 o2 vdd leg
vout4 o4 0 0.65
xfar r4 f4 rst_lo up4 upb4 dn4 dnb4 o4 vdd leg
xeven r3 f3 rst_lo up3 upb3 dn3 dnb3 o3 vdd leg
vout5 o5 0 0.65
xheld r5 f5 rst5 up5 upb5 dn5 dnb5 o5 vdd leg

.option method=trap
.tran 4p 70n

.meas tran lead_up trig v(up1) val={vdd/2} rise=2 targ v(up1) val={vdd/2} fall=2
.meas tran lead_dn trig v(dn1) val={vdd/2} rise=2 targ v(dn1) val={vdd/2} fall=2
.meas tran lag_up trig v(up2) val={vdd/2} rise=2 targ v(up2) val={vdd/2} fall=2
.meas tran lag_dn trig v(dn2) val={vdd/2} rise=2 targ v(dn2) val={vdd/2} fall=2
.meas tran even_up trig v(up3) val={vdd/2} rise=2 targ v(up3) val={vdd/2} fall=2
.meas tran even_dn trig v(dn3) val={vdd/2} rise=2 targ v(dn3) val={vdd/2} fall=2
.meas tran far_up trig v(up4) val={vdd/2} rise=2 targ v(up4) val={vdd/2} fall=2
.meas tran far_dn trig v(dn4) val={vdd/2} rise=2 targ v(dn4) val={vdd/2} fall=2
.meas tran reset trig v(xeven.xpfd.rstb) val={vdd/2} fall=2 targ v(xeven.xpfd.rstb) val={vdd/2} rise=2
.meas tran skew_up_rise trig v(upb3) val={vdd/2} fall=2 targ v(up3) val={vdd/2} rise=2
.meas tran skew_up_fall trig v(upb3) val={vdd/2} rise=2 targ v(up3) val={vdd/2} fall=2
.meas tran skew_dn_rise trig v(dnb3) val={vdd/2} fall=2 targ v(dn3) val={vdd/2} rise=2
.meas tran skew_dn_fall trig v(dnb3) val={vdd/2} rise=2 targ v(dn3) val={vdd/2} fall=2
.meas tran held_assert trig v(rst5) val={vdd/2} rise=1 targ v(up5) val={vdd/2} fall=1
.meas tran held_up_max max v(up5) from=12n to=40n
.meas tran held_dn_max max v(dn5) from=12n to=40n
.meas tran released_up trig v(up5) val={vdd/2} rise=1 td=41n targ v(up5) val={vdd/2} fall=1 td=41n
.meas tran charge_lead integ i(vout1) from=42n to=62n
.meas tran charge_lag integ i(vout2) from=42n to=62n
.meas tran charge_even integ i(vout3) from=42n to=62n

* figures in ps and fc
.meas tran charge_lead_fc param='charge_lead*1e15'
.meas tran charge_lag_fc param='charge_lag*1e15'
.meas tran charge_even_fc param='charge_even*1e15'
.meas tran lead_up_ps param='lead_up*1e12'
.meas tran lead_dn_ps param='lead_dn*1e12'
.meas tran lag_up_ps param='lag_up*1e12'
.meas tran lag_dn_ps param='lag_dn*1e12'
.meas tran even_up_ps param='even_up*1e12'
.meas tran even_dn_ps param='even_dn*1e12'
.meas tran far_up_ps param='far_up*1e12'
.meas tran far_dn_ps param='far_dn*1e12'
.meas tran reset_ps param='reset*1e12'
.meas tran held_assert_ps param='held_assert*1e12'
.meas tran held_up_max_mv param='held_up_max*1e3'
.meas tran held_dn_max_mv param='held_dn_max*1e3'
.meas tran released_up_ps param='released_up*1e12'
.meas tran skew_up_rise_ps param='skew_up_rise*1e12'
.meas tran skew_up_fall_ps param='skew_up_fall*1e12'
.meas tran skew_dn_rise_ps param='skew_dn_rise*1e12'
.meas tran skew_dn_fall_ps param='skew_dn_fall*1e12'
.end
