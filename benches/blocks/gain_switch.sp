gain switched from 46 to 40 db and back while awake, no ecg
.param t_en=0.1m lna_cm={vdd-0.54}
.include ../../build/cases/clock140.inc
.include ../wakeup.inc
vthr0_pin thr0_pin 0 {vdd}
vecg ecgp ecgn 0

* gain pin, 20 ns edges, down to 40 db at 10 ms and back at 60 ms
vgain gain_pin 0 pwl(0 {vdd} 10m {vdd} 10.00002m 0 60m 0 60.00002m {vdd})

.tran 10u 110.1m 0 50u uic
.control
set num_threads=1
save v(aout) v(vcm)
run
let offset = v(aout) - v(vcm)

* excursion in each window from 4 ms to 50 ms after a switch
meas tran down_above max offset from=14m to=60m
meas tran down_below min offset from=14m to=60m
meas tran up_above max offset from=64m to=110m
meas tran up_below min offset from=64m to=110m
let switch_down_mv = 500 * (down_above - down_below + abs(down_above + down_below))
let switch_up_mv = 500 * (up_above - up_below + abs(up_above + up_below))
let gain_switch_mv = max(switch_down_mv, switch_up_mv)

* step inside the first 4 ms, for the record
meas tran down_step_above max offset from=10m to=14m
meas tran down_step_below min offset from=10m to=14m
meas tran up_step_above max offset from=60m to=64m
meas tran up_step_below min offset from=60m to=64m
let step_down_mv = 500 * (down_step_above - down_step_below + abs(down_step_above + down_step_below))
let step_up_mv = 500 * (up_step_above - up_step_below + abs(up_step_above + up_step_below))
print switch_down_mv switch_up_mv gain_switch_mv step_down_mv step_up_mv
.endc
.end
