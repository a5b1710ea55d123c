clorail_bias start-up from a 1 us supply ramp, disable and restart

vsupply vdd 0 pwl(0 0 1u {vdd})
ven enin 0 pwl(0 0 1u {vdd} 4u {vdd} 4.05u 0 5u 0 5.05u {vdd})
ren enin en 1k

xbias vdd 0 en ib_cp ib_reg ib_buf clorail_bias

* consumers sink each output in an nmos diode
vm1 ib_cp load1 0
vm2 ib_reg load2 0
vm3 ib_buf load3 0
xload1 load1 load1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xload2 load2 load2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xload3 load3 load3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.option method=trap
.tran 1n 8u

.meas tran ib_cp find i(vm1) at=3.9u
.meas tran ib_reg find i(vm2) at=3.9u
.meas tran ib_buf find i(vm3) at=3.9u
.meas tran t_start when i(vm1)=5u rise=1
.meas tran ib_off find i(vm1) at=4.9u
.meas tran t_restart when i(vm1)=5u rise=2
.meas tran ib_restart find i(vm1) at=7.9u
.meas tran kick find v(xbias.kick) at=3.9u
.meas tran supply avg i(vsupply) from=3u to=3.9u

* figures in ua, us, na and mv
.meas tran ib_cp_ua param='ib_cp*1e6'
.meas tran ib_reg_ua param='ib_reg*1e6'
.meas tran ib_buf_ua param='ib_buf*1e6'
.meas tran start_us param='t_start*1e6'
.meas tran off_na param='ib_off*1e9'
.meas tran restart_us param='(t_restart-5.05u)*1e6'
.meas tran restart_ua param='ib_restart*1e6'
.meas tran kick_mv param='kick*1e3'
.meas tran supply_ua param='-supply*1e6'
.end
