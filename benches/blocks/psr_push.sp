clorail supply pushing of the regulated ring, dc and one supply tone
.param ff_level=1 tone_hz=0 tone_v=10m vc_set=0.65 b0=1 b1=0 b2=0
.param tone_on={tone_hz > 0 ? 1 : 0}
.csparam tone_on={tone_on}
.csparam tone_hz={tone_hz}
.csparam vsupply={vdd}

* supply with its tone, through a real source impedance
vsup vdd_dc 0 {vdd}
vtone vdd_src vdd_dc dc 0 sin(0 {tone_v*tone_on} {tone_hz + 1 - tone_on} 0)
rsup vdd_src vdd_l 2
lsup vdd_l vdd 1n

* bias cell, its other outputs sunk as the pump and level buffer sink them
xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
vmeter_ib ib_reg ib 0
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* vc on the loop filter with its preset off, started at vc_set
xtielo low vdd 0 sg13g2_tielo
xlf vdd 0 vc low low low clorail_lf

* control inputs from kit cells on the rippled supply, as the logic drives them
ven_in en_in 0 0
xen en en_in vdd 0 sg13g2_inv_1
vff_in ff_in 0 {(1-ff_level)*vdd}
xff ff_en ff_in vdd 0 sg13g2_inv_1
vb0_in b0_in 0 {(1-b0)*vdd}
xb0 band0 b0_in vdd 0 sg13g2_inv_1
vb1_in b1_in 0 {(1-b1)*vdd}
xb1 band1 b1_in vdd 0 sg13g2_inv_1
vb2_in b2_in 0 {(1-b2)*vdd}
xb2 band2 b2_in vdd 0 sg13g2_inv_1

xreg vdd 0 vc vreg gate ff_en en ib clorail_regamp
xosc vdd 0 gate vreg band0 band1 band2 osc oscb clorail_osc

* level buffer input load
xlp1 0 osc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xln1 0 osc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlp2 0 oscb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xln2 0 oscb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.ic v(xosc.ring1)=0 v(vc)={vc_set} v(xlf.mid)={vc_set}
.option method=trap
.control
if tone_on = 0
  * dc pushing from 1.14 and 1.26 V, frequency over 120 cycles
  let supplies = vector(2)*0.12 + 1.14
  let freq = vector(2)
  let vregs = vector(2)
  let run = 0
  while run < 2
    let level = supplies[run]
    alter vsup dc=$&level
    tran 20p 300n 0 20p
    let split = v(osc) - v(oscb)
    meas tran t1 when split=0 rise=1 td=80n
    meas tran t2 when split=0 rise=121 td=80n
    let freq[run] = 120/(t2 - t1)
    meas tran vravg avg v(vreg) from=t1 to=t2
    let vregs[run] = vravg
    let fmhz = freq[run]/1e6
    echo f_{$&run}_mhz = $&fmhz
    destroy all
    let run = run + 1
  end
  let pushing = (freq[1] - freq[0])/0.12e6
  let gain = (vregs[1] - vregs[0])/0.12
  echo pushing_dc_mhz_per_v = $&pushing
  echo vreg_gain_dc = $&gain
else
  * tone run, edges processed by psr_push.py
  let stop = 100e-9 + 2.2/tone_hz
  tran 25p $&stop 0 25p
  wrdata psr_push_tone.txt v(osc) v(oscb) v(vdd)
end
quit
.endc
.end
