wake-up from power-down followed to 4 s, the strobe stopped after 50 ms
.param t_en=0.1m lna_cm={vdd-0.54}
.include strobe_stopped.inc

vecg ecgp ecgn 0

* 100 us steps once the strobe has stopped; only the chain nodes and the floating inputs are kept
.tran 10u 4.0041 0 100u uic
.control
set num_threads=1
save v(aout) v(vcm) v(xdut.xchain.lna_outp) v(xdut.xchain.lna_outn) v(xdut.xchain.bpf_out)
+ v(xdut.xchain.xbpf.pos) v(xdut.xchain.xbpf.neg) v(xdut.xchain.xpga.pos) v(xdut.xchain.xpga.sum)
run
let aout_mv = 1e3*(v(aout) - v(vcm))
let bpf_mv = 1e3*(v(xdut.xchain.bpf_out) - v(vcm))
let lna_uv = 1e6*(v(xdut.xchain.lna_outp) - v(xdut.xchain.lna_outn))
let bpf_inputs_mv = 1e3*(v(xdut.xchain.xbpf.neg) - v(xdut.xchain.xbpf.pos))
let pga_inputs_mv = 1e3*(v(xdut.xchain.xpga.sum) - v(xdut.xchain.xpga.pos))
let bpf_pos_v = v(xdut.xchain.xbpf.pos)
let pga_pos_v = v(xdut.xchain.xpga.pos)

* times after en rises
meas tran aout_50ms_mv find aout_mv at=50.1m
meas tran aout_500ms_mv find aout_mv at=0.5001
meas tran aout_1s_mv find aout_mv at=1.0001
meas tran aout_2s_mv find aout_mv at=2.0001
meas tran aout_4s_mv find aout_mv at=4.0001
meas tran bpf_500ms_mv find bpf_mv at=0.5001
meas tran bpf_1s_mv find bpf_mv at=1.0001
meas tran bpf_2s_mv find bpf_mv at=2.0001
meas tran bpf_4s_mv find bpf_mv at=4.0001
meas tran lna_4s_uv find lna_uv at=4.0001
meas tran bpf_inputs_4s_mv find bpf_inputs_mv at=4.0001
meas tran pga_inputs_4s_mv find pga_inputs_mv at=4.0001
meas tran bpf_pos_50ms_v find bpf_pos_v at=50.1m
meas tran bpf_pos_4s_v find bpf_pos_v at=4.0001
meas tran pga_pos_50ms_v find pga_pos_v at=50.1m
meas tran pga_pos_4s_v find pga_pos_v at=4.0001
meas tran above max aout_mv from=4.1m to=4.0041
meas tran below min aout_mv from=4.1m to=4.0041
let deviation_4s_mv = 0.5 * (above - below + abs(above + below))
print deviation_4s_mv
.endc
.end
