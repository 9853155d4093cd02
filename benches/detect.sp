detection of a synthetic ECG from power-down
.param t_en=0.1m lna_cm={vdd-0.54}
* the clock stops after 140 periods (4.3 ms), once seq has gated it off, because each period costs about
* 225 time points
.include ../build/cases/clock140.inc
.include wakeup.inc
vgain gain_pin 0 {vdd}
vthr0_pin thr0_pin 0 {vdd}
.include ../tests/cases/ecg.inc

.tran 10u 0.6 0 50u uic
.control
set num_threads=1
save v(strobe) v(qrs) v(aout) v(xdut.xchain.tap)
run
wrdata detect.dat v(strobe) v(qrs) v(aout) v(xdut.xchain.tap)
meas tran aout_max max v(aout) from=0.1 to=0.6
.endc
.end
