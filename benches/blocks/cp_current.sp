clorail_cp up and down currents over vc and trim, and icp times the filter resistor

vsupply vdd 0 {vdd}
vsweep sweep 0 0

* one pump with its own bias for each case
.subckt pumpcase out up dn hold t0 t1 t2 t3 vdd
xbias vdd 0 vdd ib spare1 spare2 clorail_bias
xspare1 spare1 spare1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xspare2 spare2 spare2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xupb upb up vdd 0 sg13g2_inv_1
xdnb dnb dn vdd 0 sg13g2_inv_1
xcp vdd 0 up upb dn dnb hold t0 t1 t2 t3 ib out clorail_cp
.ends

vhigh high 0 {vdd}
vlow low 0 0

vup55 oup55 0 0.55
xup55 oup55 high low low low low low high vdd pumpcase
vdn55 odn55 0 0.55
xdn55 odn55 low high low low low low high vdd pumpcase
vup65 oup65 0 0.65
xup65 oup65 high low low low low low high vdd pumpcase
vdn65 odn65 0 0.65
xdn65 odn65 low high low low low low high vdd pumpcase
vup75 oup75 0 0.75
xup75 oup75 high low low low low low high vdd pumpcase
vdn75 odn75 0 0.75
xdn75 odn75 low high low low low low high vdd pumpcase
vup65code0 oup65code0 0 0.65
xup65code0 oup65code0 high low low low low low low vdd pumpcase
vdn65code0 odn65code0 0 0.65
xdn65code0 odn65code0 low high low low low low low vdd pumpcase
vup65code15 oup65code15 0 0.65
xup65code15 oup65code15 high low low high high high high vdd pumpcase
vdn65code15 odn65code15 0 0.65
xdn65code15 odn65code15 low high low high high high high vdd pumpcase
vholdup oholdup 0 0.65
xholdup oholdup high low high low low low high vdd pumpcase
vholddn oholddn 0 0.65
xholddn oholddn low high high low low low high vdd pumpcase

* filter resistor seen at vc, 20 MHz puts c1 far below r
vac vc 0 dc 0.65 ac 1
xlf vdd 0 vc low low low clorail_lf

* a 1e15 ohm shunt on every node; without it the first newton step of the
* ten pumps can meet a singular matrix at an rppd inner node
.option rshunt=1e15

.control
dc vsweep 0 1 1
meas dc rawup55 find i(vup55) at=0
let iup55 = rawup55
meas dc rawdn55 find i(vdn55) at=0
let idn55 = -rawdn55
meas dc rawup65 find i(vup65) at=0
let iup65 = rawup65
meas dc rawdn65 find i(vdn65) at=0
let idn65 = -rawdn65
meas dc rawup75 find i(vup75) at=0
let iup75 = rawup75
meas dc rawdn75 find i(vdn75) at=0
let idn75 = -rawdn75
meas dc rawup65code0 find i(vup65code0) at=0
let iup65code0 = rawup65code0
meas dc rawdn65code0 find i(vdn65code0) at=0
let idn65code0 = -rawdn65code0
meas dc rawup65code15 find i(vup65code15) at=0
let iup65code15 = rawup65code15
meas dc rawdn65code15 find i(vdn65code15) at=0
let idn65code15 = -rawdn65code15
meas dc rawholdup find i(vholdup) at=0
let iholdup = rawholdup
meas dc rawholddn find i(vholddn) at=0
let iholddn = -rawholddn
let supply = v(vdd)
let dump_offset_mv = (v(xholdup.xcp.dump)[0]-0.65)*1e3
let iup55_ua = iup55*1e6
let idn55_ua = idn55*1e6
let mismatch55_pct = 200*(iup55-idn55)/(iup55+idn55)
let iup65_ua = iup65*1e6
let idn65_ua = idn65*1e6
let mismatch65_pct = 200*(iup65-idn65)/(iup65+idn65)
let iup75_ua = iup75*1e6
let idn75_ua = idn75*1e6
let mismatch75_pct = 200*(iup75-idn75)/(iup75+idn75)
let icp_code0_ua = (iup65code0+idn65code0)*0.5e6
let icp_code15_ua = (iup65code15+idn65code15)*0.5e6
let hold_up_na = iholdup*1e9
let hold_dn_na = iholddn*1e9
let icp = (iup65+idn65)/2
let icp_ua = icp*1e6
print iup55_ua idn55_ua mismatch55_pct
print iup65_ua idn65_ua mismatch65_pct
print iup75_ua idn75_ua mismatch75_pct
print icp_code0_ua icp_ua icp_code15_ua
print hold_up_na hold_dn_na dump_offset_mv
set icp_value = $&icp
set supply_value = $&supply

ac lin 3 19meg 21meg
meas ac yfilter find i(vac) at=20meg
let r_filter_kohm = -1e-3/yfilter
let icp_r_mv = -$icp_value*1e3/yfilter
let icp_r_per_vdd = -$icp_value/yfilter/$supply_value
print r_filter_kohm icp_r_mv icp_r_per_vdd
quit
.endc
.end
