clorail regulator loop gain, closed-loop response, supply gain and output noise
* The ring is replaced by its average load at 600 MHz, read from the pass device's
* current at vc 10 mV either side of the operating point: typ band 1 at vc 0.647,
* 117 ohm against 0.608 V; slow band 0 at 0.687, 145 ohm against 0.618 V; fast band 4
* at 0.658, 87 ohm against 0.613 V. The corner is told apart by its supply. The pass
* device and decoupling repeat those of clorail_osc, because an ac analysis of the
* running ring is meaningless.
.param slow={vdd < 1.17} fast={vdd > 1.23}
.param rinc={slow ? 145 : fast ? 87 : 117}
.param vzero={slow ? 0.618 : fast ? 0.613 : 0.608}
.param vc_set={slow ? 0.687 : fast ? 0.658 : 0.647}
.param ff_level=1
.csparam ff_level={ff_level}

vdd vdd 0 {vdd} ac 0
* bias cell, its other outputs sunk as the pump and level buffer sink them
xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
vmeter_ib ib_reg ib 0
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vc vc 0 {vc_set} ac 0
ven en 0 {vdd}
vff ff_en 0 {ff_level*vdd}

xreg vdd 0 vc vreg gate ff_en en ib clorail_regamp

* loop broken at the gate for ac only
lbreak gate gate_pass 1e9
cinject gate_pass inject 1e3
vinject inject 0 0 ac 0

xpass vreg gate_pass vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 m=1
xdec1 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xdec2 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xdec3 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xdec4 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xdec5 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xdec6 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xdec7 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xdec8 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
xdec9 0 vreg 0 0 sg13_lv_nmos w=792u l=3u ng=72 m=1
rload vreg load {rinc}
vload load 0 {vzero}

.option method=trap
.control
op
let vreg_op = v(vreg)
let gate_op = v(gate)
echo vreg_op = $&vreg_op
echo gate_op = $&gate_op
let ib_ua = vmeter_ib#branch*1e6
echo ib_ua = $&ib_ua

* loop gain
alter vinject ac=1
ac dec 40 10k 2g
let loop = -v(gate)/v(gate_pass)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac unity_hz when loop_db=0
meas ac phase_unity find loop_deg at=unity_hz
let pm_deg = 180 + phase_unity
echo pm_deg = $&pm_deg
meas ac loop_dc_db find loop_db at=10k
meas ac loop_4mhz_db find loop_db at=4meg
alter vinject ac=0

* closed-loop vreg/vc with the break shorted
alter lbreak = 1e-12
alter cinject = 1e-18
alter vc ac=1
ac dec 40 10k 2g
let closed_db = db(0.75*v(vreg))
meas ac closed_dc_db find closed_db at=10k
let corner_db = closed_dc_db - 3
meas ac closed_bw_hz when closed_db=corner_db fall=last
meas ac closed_max_db max closed_db
let peaking_db = closed_max_db - closed_dc_db
echo peaking_db = $&peaking_db
alter vc ac=0

* supply to vreg
alter vdd ac=1
ac dec 40 10k 2g
let supply_gain = vm(vreg)
meas ac supply_gain_dc find supply_gain at=10k
meas ac supply_gain_1mhz find supply_gain at=1meg
meas ac supply_gain_4mhz find supply_gain at=4meg
alter vdd ac=0

* output noise
alter vc ac=1
noise v(vreg) vc dec 10 100k 1g
setplot previous
let density = onoise_spectrum*1e9
let noise_1mhz_nv = density[10]
let noise_10mhz_nv = density[20]
let noise_100mhz_nv = density[30]
let noise_max_above_1mhz_nv = vecmax(density[10,40])
echo noise_1mhz_nv = $&noise_1mhz_nv
echo noise_10mhz_nv = $&noise_10mhz_nv
echo noise_100mhz_nv = $&noise_100mhz_nv
echo noise_max_above_1mhz_nv = $&noise_max_above_1mhz_nv
quit
.endc
.end
