clorail_lf preset levels, settling of a 0.55 to 0.75 V move and current with preset off

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* one filter per preset code
.subckt level sel0 sel1 vc vdd
rsel0 sel0 psel0 1k
rsel1 sel1 psel1 1k
rpreset vdd preset 1k
xlf vdd 0 vc preset psel0 psel1 clorail_lf
.ends
xlevel0 low low vc0 vdd level
xlevel1 high low vc1 vdd level
xlevel2 low high vc2 vdd level
xlevel3 high high vc3 vdd level

* preset off, ladder must draw nothing
vsupplyoff vddoff 0 {vdd}
xoff vddoff 0 vcoff low low low clorail_lf

* preset move, loaded by a held pump and the regulator input
vsupplymove vddmove 0 {vdd}
vsel sel 0 pwl(0 0 200n 0 200.1n {vdd} 800n {vdd} 800.1n 0)
rsel0 sel psel0 1k
rsel1 sel psel1 1k
rpreset vddmove preset 1k
xmove vddmove 0 vcmove preset psel0 psel1 clorail_lf
xbias vddmove 0 vddmove ib spare1 spare2 clorail_bias
xspare1 spare1 spare1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xspare2 spare2 spare2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcp vddmove 0 low vddmove low vddmove vddmove low low low vddmove ib vcmove clorail_cp
cregamp vcmove 0 20f

.option method=trap
* a 1e15 ohm shunt on every node; the first newton step can otherwise meet
* a singular matrix at the node between two rppd segments
.option rshunt=1e15

.control
tran 0.2n 1.4u
meas tran level0 find v(vc0) at=100n
meas tran level1 find v(vc1) at=100n
meas tran level2 find v(vc2) at=100n
meas tran level3 find v(vc3) at=100n
meas tran ladder avg i(vsupply) from=50n to=150n
meas tran leak avg i(vsupplyoff) from=50n to=150n
meas tran low find v(vcmove) at=199n
meas tran high find v(vcmove) at=799n
meas tran back find v(vcmove) at=1399n

* thresholds from the measured end points
let rise63 = low+0.632*(high-low)
let rise1mv = high-1m
let fall63 = high-0.632*(high-back)
let fall1mv = back+1m
set rise63 = $&rise63
set rise1mv = $&rise1mv
set fall63 = $&fall63
set fall1mv = $&fall1mv
meas tran tau_rise when v(vcmove)=$rise63 rise=1 from=200n
meas tran settle_rise when v(vcmove)=$rise1mv cross=last from=200n to=799n
meas tran mid_settle_rise when v(xmove.mid)=$rise1mv cross=last from=200n to=799n
meas tran tau_fall when v(vcmove)=$fall63 fall=1 from=800n
meas tran settle_fall when v(vcmove)=$fall1mv cross=last from=800n to=1399n

* figures in mv, ns, ua and na
let preset0_mv = level0*1e3
let preset1_mv = level1*1e3
let preset2_mv = level2*1e3
let preset3_mv = level3*1e3
let ladder_ua = -ladder*1e6/4
let off_current_na = -leak*1e9
let tau_rise_ns = (tau_rise-200n)*1e9
let settle_rise_ns = (settle_rise-200n)*1e9
let mid_settle_rise_ns = (mid_settle_rise-200n)*1e9
let tau_fall_ns = (tau_fall-800n)*1e9
let settle_fall_ns = (settle_fall-800n)*1e9
print preset0_mv preset1_mv preset2_mv preset3_mv ladder_ua off_current_na
print tau_rise_ns settle_rise_ns mid_settle_rise_ns tau_fall_ns settle_fall_ns
quit
.endc
.end
