drift of the chain over the ECG record from power-down, the strobe stopped after 50 ms
.param t_en=0.1m lna_cm={vdd-0.54}
.include strobe_stopped.inc
.include ../../tests/cases/ecg.inc

* 50 us steps once the strobe has stopped, as in the detection bench
.tran 10u 0.5001 0 50u uic
.control
set num_threads=1
save v(aout) v(vcm) v(xdut.xchain.lna_outp) v(xdut.xchain.lna_outn) v(xdut.xchain.xlna.sump) v(xdut.xchain.xlna.sumn)
run
let aout_mv = 1e3*(v(aout) - v(vcm))
let lna_uv = 1e6*(v(xdut.xchain.lna_outp) - v(xdut.xchain.lna_outn))
let sum_v = (v(xdut.xchain.xlna.sump) + v(xdut.xchain.xlna.sumn))/2

* low-noise output difference and aout against vcm
meas tran lna_100ms_uv find lna_uv at=0.1
meas tran lna_300ms_uv find lna_uv at=0.3
meas tran lna_500ms_uv find lna_uv at=0.5
meas tran lna_late_uv avg lna_uv from=0.4 to=0.5
meas tran aout_late_mv avg aout_mv from=0.4 to=0.5
meas tran sum_100ms_v find sum_v at=0.1
meas tran sum_500ms_v find sum_v at=0.5
.endc
.end
