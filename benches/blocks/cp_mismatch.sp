clorail_cp up and down mismatch of one pump over ten fixed-seed mismatch samples
* run with python3 -m clorail.run benches/blocks/cp_mismatch.sp --corner typ --mismatch

vsupply vdd 0 {vdd}
vupin up 0 0
vdnin dn 0 0
vholdin hold 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xbias vdd 0 vdd ib spare1 spare2 clorail_bias
xspare1 spare1 spare1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xspare2 spare2 spare2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xupb upb up vdd 0 sg13g2_inv_1
xdnb dnb dn vdd 0 sg13g2_inv_1
xcp vdd 0 up upb dn dnb hold t0 t1 t2 t3 ib out clorail_cp
vout out 0 0.65

* a 1e15 ohm shunt on every node; the first newton step can otherwise meet
* a singular matrix at an rppd inner node
.option rshunt=1e15
.csparam supply={vdd}

.control
set mismatch_max = 0
foreach seed 1 2 3 4 5 6 7 8 9 10
  setseed $seed
  mc_source

  * codes 0 and 8 at the window's ends and middle, up then down
  foreach code 0 8
    let bit3 = floor($code/8)*supply
    alter vt3 dc=$&bit3
    foreach mv 550 650 750
      let level = $mv/1000
      alter vout dc=$&level
      alter vupin dc=$&supply
      alter vdnin dc=0
      op
      let iup = i(vout)
      set iup_value = $&iup
      alter vupin dc=0
      alter vdnin dc=$&supply
      op
      let idn = -i(vout)
      let mismatch = 200*($iup_value - idn)/($iup_value + idn)
      echo "mismatch_seed{$seed}_code{$code}_vc{$mv}_pct = $&mismatch"
      let worst = max($mismatch_max, abs(mismatch))
      set mismatch_max = $&worst
    end
  end
end
let mismatch_max_pct = $mismatch_max
print mismatch_max_pct
quit
.endc
.end
