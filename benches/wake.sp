wake-up from power-down with the electrode offset and no ECG
.param t_en=0.1m lna_cm={vdd-0.54}
* the clock stops after 140 periods (4.3 ms), once seq has gated it off, because each period costs about
* 225 time points
.include ../build/cases/clock140.inc
.include wakeup.inc
vgain gain_pin 0 {vdd}
vthr0_pin thr0_pin 0 {vdd}
vecg ecgp ecgn 0

.tran 10u 50.1m 0 20u uic
.control
set num_threads=1
save v(aout) v(vcm)
run
let offset = v(aout) - v(vcm)
wrdata wake.dat offset
meas tran above max offset from=4.1m to=50.1m
meas tran below min offset from=4.1m to=50.1m
* larger of the two excursions
let deviation_mv = 500 * (above - below + abs(above + below))
print deviation_mv
.endc
.end
