detection of a synthetic ECG from power-down, gain switched to 40 db and threshold code to 2 on the first r peak
.param t_en=0.1m lna_cm={vdd-0.54}
.include ../../build/cases/clock140.inc
.include ../wakeup.inc
.include ../../tests/cases/ecg.inc

* gain and thr0 pins, 20 ns edges at the record's first r peak
vgain gain_pin 0 pwl(0 {vdd} 0.147075 {vdd} 0.147095 0)
vthr0_pin thr0_pin 0 pwl(0 {vdd} 0.147075 {vdd} 0.147095 0)

.tran 10u 0.6 0 50u uic
.control
set num_threads=1
save v(strobe) v(qrs) v(aout) v(vcm)
run
wrdata detect.dat v(strobe) v(qrs)
let offset = v(aout) - v(vcm)
meas tran first_peak max offset from=0.1 to=0.147
meas tran second_peak max offset from=0.5 to=0.6
meas tran step_above max offset from=0.147075 to=0.151075
meas tran step_below min offset from=0.147075 to=0.151075
print first_peak second_peak step_above step_below
.endc
.end
