sar array range with its top-plate strays
vdd vdda 0 {vdd}
vrp vrefp_s 0 1.3
rrp vrefp_s vrefp 5
vrn vrefn_s 0 0.5
rrn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5

* amplifier outputs at their common mode through the 3.2 kohm loads
vop op_s 0 1.25
rop op_s inp 3.2k
von on_s 0 1.05
ron on_s inn 3.2k

* track, hold, then the 64-unit group up and the half-step group up
vs sample 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vr rst 0 0
vu7 up7 0 pwl(0 0 45n 0 45.1n {vdd})
vu0 up0 0 pwl(0 0 55n 0 55.1n {vdd})
vz z 0 0
x1 vdda 0 inp inn vrefp vrefn vcm sample rst up0 z z z z z z up7 z z z z z z z z topp topn sar_cdac

.control
set num_threads=1
save topp topn
tran 1n 65n
let vd = v(topp)-v(topn)
meas tran held find vd at=44n
meas tran msb find vd at=54n
meas tran half find vd at=64n
let range_fraction = (msb-held)/0.4
let half_step_ratio = (half-msb)/(msb-held)*64
echo "range_fraction = $&range_fraction"
echo "half_step_ratio = $&half_step_ratio"
.endc
.end
