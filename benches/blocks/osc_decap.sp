clorail_osc vreg decoupling in thin-oxide nmos against the 203 pF of MIM that it replaced
* the nine nmos rows of clorail_osc, gate on vreg
vmos vmos 0 dc 0.55 ac 1
xmdec1 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xmdec2 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xmdec3 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xmdec4 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xmdec5 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xmdec6 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xmdec7 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xmdec8 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xmdec9 0 vmos 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1

* the 32 MIM units of 65 um that the block had before
vmim vmim 0 dc 0.55 ac 1
xcdec1 vmim 0 cap_cmim w=65u l=65u m=1
xcdec2 vmim 0 cap_cmim w=65u l=65u m=1
xcdec3 vmim 0 cap_cmim w=65u l=65u m=1
xcdec4 vmim 0 cap_cmim w=65u l=65u m=1
xcdec5 vmim 0 cap_cmim w=65u l=65u m=1
xcdec6 vmim 0 cap_cmim w=65u l=65u m=1
xcdec7 vmim 0 cap_cmim w=65u l=65u m=1
xcdec8 vmim 0 cap_cmim w=65u l=65u m=1
xcdec9 vmim 0 cap_cmim w=65u l=65u m=1
xcdec10 vmim 0 cap_cmim w=65u l=65u m=1
xcdec11 vmim 0 cap_cmim w=65u l=65u m=1
xcdec12 vmim 0 cap_cmim w=65u l=65u m=1
xcdec13 vmim 0 cap_cmim w=65u l=65u m=1
xcdec14 vmim 0 cap_cmim w=65u l=65u m=1
xcdec15 vmim 0 cap_cmim w=65u l=65u m=1
xcdec16 vmim 0 cap_cmim w=65u l=65u m=1
xcdec17 vmim 0 cap_cmim w=65u l=65u m=1
xcdec18 vmim 0 cap_cmim w=65u l=65u m=1
xcdec19 vmim 0 cap_cmim w=65u l=65u m=1
xcdec20 vmim 0 cap_cmim w=65u l=65u m=1
xcdec21 vmim 0 cap_cmim w=65u l=65u m=1
xcdec22 vmim 0 cap_cmim w=65u l=65u m=1
xcdec23 vmim 0 cap_cmim w=65u l=65u m=1
xcdec24 vmim 0 cap_cmim w=65u l=65u m=1
xcdec25 vmim 0 cap_cmim w=65u l=65u m=1
xcdec26 vmim 0 cap_cmim w=65u l=65u m=1
xcdec27 vmim 0 cap_cmim w=65u l=65u m=1
xcdec28 vmim 0 cap_cmim w=65u l=65u m=1
xcdec29 vmim 0 cap_cmim w=65u l=65u m=1
xcdec30 vmim 0 cap_cmim w=65u l=65u m=1
xcdec31 vmim 0 cap_cmim w=65u l=65u m=1
xcdec32 vmim 0 cap_cmim w=65u l=65u m=1

.control
set mos_min = 1
set mos_max = 0
set ratio_min = 100
foreach level 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
  alter vmos dc=$level
  alter vmim dc=$level
  ac lin 1 10meg 10meg
  let mos = abs(imag(i(vmos)))/(2*pi*10e6)
  let mim = abs(imag(i(vmim)))/(2*pi*10e6)
  let ratio = mos/mim
  if mos < $mos_min
    set mos_min = "$&mos"
  end
  if mos > $mos_max
    set mos_max = "$&mos"
  end
  if ratio < $ratio_min
    set ratio_min = "$&ratio"
  end
  set mim_last = "$&mim"
end

* gate area 9 x 792 um x 3 um
let gate_area = 9*792*3
let decap_min_pf = $mos_min*1e12
let decap_max_pf = $mos_max*1e12
let mim_pf = $mim_last*1e12
let density_min = decap_min_pf*1e3/gate_area
let density_max = decap_max_pf*1e3/gate_area
echo decap_min_pf = $&decap_min_pf
echo decap_max_pf = $&decap_max_pf
echo mim_pf = $&mim_pf
echo decap_over_mim_min = $ratio_min
echo density_min_ff_um2 = $&density_min
echo density_max_ff_um2 = $&density_max

alter vmos dc=1.0
op
let leakage_ua = abs(i(vmos))*1e6
echo leakage_ua = $&leakage_ua
quit
.endc
.end
