clorail_cp up and down currents at every trim code over vc, and icp times the filter resistor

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

* trim code 8
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

vup oup 0 0.65
xup oup high low low t0 t1 t2 t3 vdd pumpcase
vdn odn 0 0.65
xdn odn low high low t0 t1 t2 t3 vdd pumpcase
vholdup oholdup 0 0.65
xholdup oholdup high low high low low low high vdd pumpcase
vholddn oholddn 0 0.65
xholddn oholddn low high high low low low high vdd pumpcase

* filter resistor seen at vc, 20 MHz puts c1 far below r
vac vc 0 dc 0.65 ac 1
xlf vdd 0 vc low low low clorail_lf

* a 1e15 ohm shunt on every node; without it the first newton step of the
* pumps can meet a singular matrix at an rppd inner node
.option rshunt=1e15
.csparam supply={vdd}

.control
* figures carried across operating points are variables, since each op makes a new plot
set mismatch_max = 0
set droop_max = 0

* every code at the window's middle and ends
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = ($code % 2)*supply
  let bit1 = (floor($code/2) % 2)*supply
  let bit2 = (floor($code/4) % 2)*supply
  let bit3 = floor($code/8)*supply
  alter vt0 dc=$&bit0
  alter vt1 dc=$&bit1
  alter vt2 dc=$&bit2
  alter vt3 dc=$&bit3
  foreach mv 650 550 750
    let level = $mv/1000
    alter vup dc=$&level
    alter vdn dc=$&level
    op
    let iup = i(vup)
    let idn = -i(vdn)
    let mismatch = 200*(iup-idn)/(iup+idn)
    let iup_ua = iup*1e6
    let idn_ua = idn*1e6
    echo "iup_code{$code}_vc{$mv}_ua = $&iup_ua"
    echo "idn_code{$code}_vc{$mv}_ua = $&idn_ua"
    echo "mismatch_code{$code}_vc{$mv}_pct = $&mismatch"
    let worst = max($mismatch_max, abs(mismatch))
    set mismatch_max = $&worst
    if $mv = 650
      set iup_mid = $&iup
      set idn_mid = $&idn
      let icp_code_ua = (iup+idn)*0.5e6
      echo "icp_code{$code}_ua = $&icp_code_ua"
      if $code = 8
        let icp_mid = (iup+idn)/2
        set icp_value = $&icp_mid
      end
    end
    let droop = 100*max(abs(iup/$iup_mid - 1), abs(idn/$idn_mid - 1))
    let worst = max($droop_max, droop)
    set droop_max = $&worst
    if $code = 8
      echo "iup{$mv}_ua = $&iup_ua"
      echo "idn{$mv}_ua = $&idn_ua"
      echo "mismatch{$mv}_pct = $&mismatch"
    end
  end
end
let icp_ua = $icp_value*1e6
let mismatch_max_pct = $mismatch_max
let droop_max_pct = $droop_max
print icp_ua mismatch_max_pct droop_max_pct

* held pump at code 8
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=$&supply
op
let hold_up_na = i(vholdup)*1e9
let hold_dn_na = -i(vholddn)*1e9
let dump_offset_mv = (v(xholdup.xcp.dump)-0.65)*1e3
print hold_up_na hold_dn_na dump_offset_mv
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
