clorail regulator loop gain by double injection, closed-loop response and output noise, both modes
* tools/crossings.py completes this deck at each crossing and is its only runner. It sets vc_set,
* rload and vload to the ring's average load at 600 MHz there (band search, then the pass device's
* current on the tuning staircase of that band), puts the extracted clorail_osc's pass device and
* decoupling into ring_supply, and replaces each "double injection" line by the two runs of
* benches/regamp.py. A parameter left unset stops ngspice, so the deck can't run on guesses.
.csparam supply={vdd}

vdd vdd 0 {vdd}
* bias cell, its other outputs sunk as the pump and level buffer sink them
xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias
vmeter_ib ib_reg ib 0
xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xbuf_load ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vc vc 0 {vc_set} ac 0
ven en 0 {vdd}
vff ff_en 0 {vdd}

xreg vdd 0 vc vreg gate ff_en en ib clorail_regamp

* the loop is cut between the amplifier's output and the pass device's gate, for ac only
vinj gate_pass gate dc 0 ac 0
iinj 0 gate_pass dc 0 ac 0

xsupply vdd 0 gate_pass vreg ring_supply
rload vreg load {rload}
vload load 0 {vload}

.option method=trap
.control
* cancel mode
alter vff dc=$&supply
op
let vreg_cancel = v(vreg)
let gate_cancel = v(gate)
let ib_ua = vmeter_ib#branch*1e6
echo vreg_cancel_v = $&vreg_cancel
echo gate_cancel_v = $&gate_cancel
let ffdrive_cancel = v(xreg.ffdrive)
echo ffdrive_cancel_v = $&ffdrive_cancel
echo ib_ua = $&ib_ua
* double injection: regamp_cancel
alter vc ac=1
ac dec 40 1k 5g
wrdata regamp_cancel_closed.txt v(vreg)
noise v(vreg) vc dec 10 100k 1g
setplot previous
let density_cancel = onoise_spectrum*1e9
let noise_cancel_nv = vecmax(density_cancel[10,40])
echo noise_cancel_nv = $&noise_cancel_nv
alter vc ac=0

* fallback mode
alter vff dc=0
op
let vreg_fallback = v(vreg)
let gate_fallback = v(gate)
echo vreg_fallback_v = $&vreg_fallback
echo gate_fallback_v = $&gate_fallback
let ffdrive_fallback = v(xreg.ffdrive)
echo ffdrive_fallback_v = $&ffdrive_fallback
* double injection: regamp_fallback
alter vc ac=1
ac dec 40 1k 5g
wrdata regamp_fallback_closed.txt v(vreg)
noise v(vreg) vc dec 10 100k 1g
setplot previous
let density_fallback = onoise_spectrum*1e9
let noise_fallback_nv = vecmax(density_fallback[10,40])
echo noise_fallback_nv = $&noise_fallback_nv
quit
.endc
.end
