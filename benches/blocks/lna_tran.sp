lna block transient: summing-node levels and output ramp after the fast-settle release
.include ../../spice/lna.spice
.option method=gear reltol=1e-5
.param t_release=2.5m

* supply ramps from 0 V in 50 us, bias sinks ramp with it
vdda vdda 0 pwl(0 0 50u {vdd})
iota ib_ota 0 pwl(0 0 50u 50n)
icm ib_cm 0 pwl(0 0 50u 25n)
ipr ib_pr 0 pwl(0 0 50u 5n)

* fast-settle follows vdda until its release, where the sequencer releases the low-noise stage
vfs fs 0 pwl(0 0 50u {vdd} {t_release} {vdd} {t_release+1u} 0)

* electrodes at vcm through 10 kohm
vel el 0 {vcm}
rinp el inp 10k
rinn el inn 10k

xdut vdda 0 inp inn outp outn outn outp cm cm fs ib_ota ib_cm ib_pr lna
cwp outp 0 30f
cwn outn 0 30f

* bandpass input seen differentially, 4 pF per side to a held node
xlp outp load cap_cmim w=51.64u l=51.64u
xln outn load cap_cmim w=51.64u l=51.64u
vload load 0 {vcm}

* power-down state: summing nodes hold the level of an earlier active period
.ic v(xdut.sump)={vdd-0.54} v(xdut.sumn)={vdd-0.54}

.control
set num_threads=1
save outp outn xdut.sump xdut.sumn
tran 20u 52.6m 0 100u uic

* summing-node levels at the release and after it
meas tran lna_sum_p_release_v find v(xdut.sump) at=2.49m
meas tran lna_sum_n_release_v find v(xdut.sumn) at=2.49m
meas tran lna_sum_p_1ms_v find v(xdut.sump) at=3.5m
meas tran lna_sum_n_1ms_v find v(xdut.sumn) at=3.5m
meas tran lna_sum_p_10ms_v find v(xdut.sump) at=12.5m
meas tran lna_sum_n_10ms_v find v(xdut.sumn) at=12.5m
meas tran lna_sum_p_50ms_v find v(xdut.sump) at=52.5m
meas tran lna_sum_n_50ms_v find v(xdut.sumn) at=52.5m

* differential output ramp from 1 ms to 50 ms after the release, and the output level
let diff = v(outp) - v(outn)
meas tran diff_1ms find diff at=3.5m
meas tran diff_50ms find diff at=52.5m
meas tran lna_out_cm_50ms_v find v(outp) at=52.5m
let lna_ramp_mv = 1e3*(diff_50ms - diff_1ms)
print lna_ramp_mv
.endc
.end
