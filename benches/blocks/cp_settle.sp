clorail_cp current reference settling after power-up, a supply step and a trim step

vsupply vdd 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u {vdd+0.03})
vtrim trim 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u {vdd+0.03} 5u {vdd+0.03} 5.05u 0)
vtrimlow trimlow 0 pwl(0 0 5u 0 5.05u {vdd+0.03})

* code 8 to 7 at 5 us, so every bit moves
rtrim0 trimlow t0 1k
rtrim1 trimlow t1 1k
rtrim2 trimlow t2 1k
rtrim3 trim t3 1k

xbias vdd 0 vdd ib spare1 spare2 clorail_bias
xspare1 spare1 spare1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xspare2 spare2 spare2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xupb upb vdd vdd 0 sg13g2_inv_1
xdnb dnb 0 vdd 0 sg13g2_inv_1
xcp vdd 0 vdd upb 0 dnb 0 t0 t1 t2 t3 ib out clorail_cp
vout out 0 0.65

.option method=trap
.tran 1n 8u

.meas tran settled avg i(vout) from=2.5u to=2.99u
.meas tran peak_startup max i(vout) from=1u to=2.99u
.meas tran t_startup when i(vout)=10u rise=1
.meas tran stepped avg i(vout) from=4.5u to=4.99u
.meas tran peak_step max i(vout) from=3u to=4u
.meas tran low_step min i(vout) from=3u to=4u
.meas tran code7 avg i(vout) from=7.5u to=7.99u
.meas tran code7_peak max i(vout) from=5u to=7.99u

* figures in ua, us and percent
.meas tran icp_ua param='settled*1e6'
.meas tran startup_us param='t_startup*1e6'
.meas tran startup_overshoot_pct param='100*(peak_startup/settled-1)'
.meas tran supply_step_peak_pct param='100*(peak_step/stepped-1)'
.meas tran supply_step_dip_pct param='100*(low_step/stepped-1)'
.meas tran icp_30mv_up_ua param='stepped*1e6'
.meas tran icp_code7_ua param='code7*1e6'
.meas tran code7_overshoot_pct param='100*(code7_peak/code7-1)'
.end
