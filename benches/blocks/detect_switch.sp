detection of a synthetic ECG from power-down, gain switched to 40 db on the first r peak
.param t_en=0.1m lna_cm={vdd-0.54}
.include ../../build/cases/clock140.inc
.include ../wakeup.inc
vthr0_pin thr0_pin 0 {vdd}
.include ../../tests/cases/ecg.inc

* gain pin, 20 ns edge at the record's first r peak
vgain gain_pin 0 pwl(0 {vdd} 0.147075 {vdd} 0.147095 0)

.tran 10u 0.6 0 50u uic
.control
set num_threads=1
save v(strobe) v(qrs) v(aout) v(vcm)
run
wrdata detect.dat v(strobe) v(qrs)
let offset = v(aout) - v(vcm)
meas tran aout_max max v(aout) from=0.1 to=0.6
meas tran step_above max offset from=0.147075 to=0.151075
meas tran step_below min offset from=0.147075 to=0.151075
print aout_max step_above step_below
.endc
.end
