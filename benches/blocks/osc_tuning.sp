clorail regulated ring tuning curves, 8 bands x 5 vc points

* supply through a real source impedance
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 2
lsup vdd_l vdd 1n

* bias cell, its other outputs sunk as the pump and level buffer sink them
xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
vmeter_ib ib_reg ib 0
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* control voltage through the loop filter's impedance
vctl vc_src 0 0.65
rctl vc_src vc 1k
cctl vc 0 80p

ven en 0 {vdd}
vff ff_en 0 {vdd}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0

xreg vdd 0 vc vreg gate ff_en en ib clorail_regamp
xosc vdd 0 gate vreg band0 band1 band2 osc oscb clorail_osc

* level buffer input load
xlp1 0 osc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xln1 0 osc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlp2 0 oscb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xln2 0 oscb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.ic v(xosc.ring1)=0
.csparam vsupply={vdd}
.option method=trap
.control
let vcs = vector(5)*0.05 + 0.55
let freq = unitvec(40)
let vregs = unitvec(40)
let supply = unitvec(40)
let band = 0
while band < 8
  let bit0 = band % 2
  let bit1 = floor(band/2) % 2
  let bit2 = floor(band/4)
  let level0 = bit0*vsupply
  let level1 = bit1*vsupply
  let level2 = bit2*vsupply
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  alter vb2 dc=$&level2
  let point = 0
  while point < 5
    let vcnow = vcs[point]
    alter vctl dc=$&vcnow
    tran 15p 150n 0 15p
    let t1 = 0
    let t2 = 0
    let split = v(osc) - v(oscb)
    meas tran t1 when split=0 rise=1 td=60n
    meas tran t2 when split=0 rise=11 td=60n
    let index = band*5 + point
    let freq[index] = 10/(t2 - t1)
    meas tran vravg avg v(vreg) from=60n to=150n
    meas tran isup avg i(vsup) from=60n to=150n
    let vregs[index] = vravg
    let supply[index] = -isup
    let fmhz = freq[index]/1e6
    let ima = supply[index]*1e3
    echo f_b{$&band}_v{$&point}_mhz = $&fmhz
    echo vreg_b{$&band}_v{$&point} = $&vravg
    echo idd_b{$&band}_v{$&point}_ma = $&ima
    destroy all
    let point = point + 1
  end
  let low = freq[band*5]
  let high = freq[band*5 + 4]
  let kvco = (high - low)/0.2e6
  let krel = kvco*1e6/freq[band*5 + 2]
  echo kvco_b{$&band}_mhz_per_v = $&kvco
  echo kvco_b{$&band}_per_v = $&krel
  let band = band + 1
end

* range and overlap of adjacent bands
let range_low = 1e12
let range_high = 0
let overlap_min = 1e3
let band = 0
while band < 8
  let low = freq[band*5]
  let high = freq[band*5 + 4]
  if low < range_low
    let range_low = low
  end
  if high > range_high
    let range_high = high
  end
  if band < 7
    let overlap = 100*(freq[band*5 + 9] - low)/low
    if overlap < overlap_min
      let overlap_min = overlap
    end
  end
  let band = band + 1
end
let range_low_mhz = range_low/1e6
let range_high_mhz = range_high/1e6
echo range_low_mhz = $&range_low_mhz
echo range_high_mhz = $&range_high_mhz
echo overlap_min_pct = $&overlap_min
quit
.endc
.end
