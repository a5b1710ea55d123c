clorail ring outputs at 600 MHz, duty cycle, osc to oscb phase and supply currents
.param vc_set=0.646 b0=1 b1=0 b2=0

vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 2
lsup vdd_l vdd 1n

* ammeters for the two blocks
vmeter_osc vdd vdd_osc 0
vmeter_reg vdd vdd_reg 0

* bias cell, its other outputs sunk as the pump and level buffer sink them
xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
vmeter_ib ib_reg ib 0
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

vctl vc_src 0 {vc_set}
rctl vc_src vc 1k
cctl vc 0 80p

ven en 0 {vdd}
vff ff_en 0 {vdd}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}

xreg vdd_reg 0 vc vreg gate ff_en en ib clorail_regamp
xosc vdd_osc 0 gate vreg band0 band1 band2 osc oscb clorail_osc

* level buffer input load
xlp1 0 osc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xln1 0 osc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlp2 0 oscb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xln2 0 oscb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.ic v(xosc.ring1)=0
.csparam vsupply={vdd}
.option method=trap
.control
tran 10p 200n 0 10p
meas tran vreg_avg avg v(vreg) from=100n to=200n
let mid = vreg_avg/2
meas tran rise1 when v(osc)=$&mid rise=1 td=100n
meas tran rise41 when v(osc)=$&mid rise=41 td=100n
let period = (rise41 - rise1)/40
let f_mhz = 1e-6/period
echo f_mhz = $&f_mhz

* duty and phase over 40 cycles
let start = rise1 - period/4
meas tran fallb when v(oscb)=$&mid fall=1 td=$&start
meas tran fall1 when v(osc)=$&mid fall=1 td=rise1
let duty_osc_pct = 100*(fall1 - rise1)/period
let skew_ps = (fallb - rise1)*1e12
let phase_deg = 180 + 360*(fallb - rise1)/period
echo duty_osc_pct = $&duty_osc_pct
echo skew_osc_oscb_ps = $&skew_ps
echo phase_osc_oscb_deg = $&phase_deg
meas tran riseb when v(oscb)=$&mid rise=1 td=rise1
meas tran fallb2 when v(oscb)=$&mid fall=1 td=riseb
let duty_oscb_pct = 100*(fallb2 - riseb)/period
echo duty_oscb_pct = $&duty_oscb_pct

* supply currents
meas tran i_osc avg i(vmeter_osc) from=rise1 to=rise41
meas tran i_reg avg i(vmeter_reg) from=rise1 to=rise41
let i_osc_ma = i_osc*1e3
let i_regamp_ma = i_reg*1e3
let p_osc_mw = i_osc*vsupply*1e3
let p_regamp_mw = i_reg*vsupply*1e3
meas tran ib avg i(vmeter_ib) from=rise1 to=rise41
let ib_ua = ib*1e6
echo vreg_v = $&vreg_avg
echo ib_ua = $&ib_ua
echo i_osc_ma = $&i_osc_ma
echo i_regamp_ma = $&i_regamp_ma
echo p_osc_mw = $&p_osc_mw
echo p_regamp_mw = $&p_regamp_mw
quit
.endc
.end
