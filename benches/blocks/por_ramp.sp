power-on reset alone, vdd ramps from 0 V
.param tramp=1m
.csparam tramp={tramp}
.option method=gear reltol=1e-4 trtol=1 pivrel=0.1
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xpor vdd 0 por_b por
* an and2 input
cload por_b 0 5f

* 0.2 us steps: the release is a regenerative edge, and with 1 or 2 us steps psp's newton iterates ran off in
* one of 20 to 60 runs with mismatch
.tran {tramp/2000} {tramp*1.5} 0 {min(tramp/500, 0.2u)} uic
.control
set num_threads=1
save v(vdd) v(por_b) i(vsupply)
run
let half = v(vdd)/2
meas tran t_release when v(por_b)=half rise=1
meas tran v_release find v(vdd) at=t_release
meas tran i_final avg i(vsupply) from={1.4*tramp} to={1.5*tramp}
let static_na = -i_final*1e9
print static_na
.endc
.end
