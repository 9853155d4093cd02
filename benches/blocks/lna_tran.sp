lna block transient: summing-node levels and output ramp after the fast-settle release
.include ../../spice/lna.spice
.option method=gear reltol=1e-5
.param t_release=2.5m

* supply ramps from 0 V in 50 us, bias sinks ramp with it
vdda vdda 0 pwl(0 0 50u {vdd})
iota ib_ota 0 pwl(0 0 50u 50n)
icm ib_cm 0 pwl(0 0 50u 25n)
ipr ib_pr 0 pwl(0 0 50u 5n)

* bias wires, as estimated in the chain; without them the first step from uic failed at tt
cwo ib_ota 0 20f
cwc ib_cm 0 20f
cwr ib_pr 0 20f

* fast-settle follows vdda until its release, where the sequencer releases the low-noise stage
vfs fs 0 pwl(0 0 50u {vdd} {t_release} {vdd} {t_release+1u} 0)

* electrodes: 10 kohm in parallel with 47 nF each, 300 mV offset on the inp side
vel el 0 {vcm}
voff elsrc el 0.3
rinp elsrc inp 10k
celp elsrc inp 47n
rinn el inn 10k
celn el inn 47n

xdut vdda 0 inp inn outp outn outn outp cm cm fs ib_ota ib_cm ib_pr lna
cwp outp 0 30f
cwn outn 0 30f

* bandpass input seen differentially, 4 pF per side to a held node
xlp outp load cap_cmim w=51.64u l=51.64u
xln outn load cap_cmim w=51.64u l=51.64u
vload load 0 {vcm}

* power-down state: electrodes settled at their offset, and sump held 600 mV above the summing-node level of an
* earlier active period, the charge that the input capacitors keep from a reversed offset
* uic leaves the inner node of each cap_cmim unit at 0 V, so the input units' plates are set with the summing nodes
.ic v(xdut.xcp1.1)={vdd-0.54+0.6} v(xdut.xcp2.1)={vdd-0.54+0.6} v(xdut.xcp3.1)={vdd-0.54+0.6} v(xdut.xcp4.1)={vdd-0.54+0.6} v(xdut.xcp5.1)={vdd-0.54+0.6} v(xdut.xcp6.1)={vdd-0.54+0.6} v(xdut.xcp7.1)={vdd-0.54+0.6} v(xdut.xcp8.1)={vdd-0.54+0.6} v(xdut.xcp9.1)={vdd-0.54+0.6} v(xdut.xcp10.1)={vdd-0.54+0.6} v(xdut.xcp11.1)={vdd-0.54+0.6} v(xdut.xcp12.1)={vdd-0.54+0.6} v(xdut.xcp13.1)={vdd-0.54+0.6} v(xdut.xcp14.1)={vdd-0.54+0.6} v(xdut.xcp15.1)={vdd-0.54+0.6} v(xdut.xcp16.1)={vdd-0.54+0.6} v(xdut.xcp17.1)={vdd-0.54+0.6} v(xdut.xcp18.1)={vdd-0.54+0.6} v(xdut.xcp19.1)={vdd-0.54+0.6} v(xdut.xcp20.1)={vdd-0.54+0.6} v(xdut.xcp21.1)={vdd-0.54+0.6} v(xdut.xcp22.1)={vdd-0.54+0.6} v(xdut.xcp23.1)={vdd-0.54+0.6} v(xdut.xcp24.1)={vdd-0.54+0.6} v(xdut.xcp25.1)={vdd-0.54+0.6} v(xdut.xcp26.1)={vdd-0.54+0.6} v(xdut.xcp27.1)={vdd-0.54+0.6} v(xdut.xcp28.1)={vdd-0.54+0.6} v(xdut.xcp29.1)={vdd-0.54+0.6} v(xdut.xcp30.1)={vdd-0.54+0.6} v(xdut.xcp31.1)={vdd-0.54+0.6} v(xdut.xcp32.1)={vdd-0.54+0.6} v(xdut.xcp33.1)={vdd-0.54+0.6} v(xdut.xcp34.1)={vdd-0.54+0.6} v(xdut.xcp35.1)={vdd-0.54+0.6} v(xdut.xcp36.1)={vdd-0.54+0.6} v(xdut.xcp37.1)={vdd-0.54+0.6} v(xdut.xcp38.1)={vdd-0.54+0.6} v(xdut.xcp39.1)={vdd-0.54+0.6} v(xdut.xcp40.1)={vdd-0.54+0.6} v(xdut.xcp41.1)={vdd-0.54+0.6} v(xdut.xcp42.1)={vdd-0.54+0.6} v(xdut.xcp43.1)={vdd-0.54+0.6} v(xdut.xcp44.1)={vdd-0.54+0.6} v(xdut.xcp45.1)={vdd-0.54+0.6} v(xdut.xcp46.1)={vdd-0.54+0.6} v(xdut.xcp47.1)={vdd-0.54+0.6} v(xdut.xcp48.1)={vdd-0.54+0.6} v(xdut.xcp49.1)={vdd-0.54+0.6} v(xdut.xcp50.1)={vdd-0.54+0.6}
.ic v(xdut.xcn1.1)={vdd-0.54} v(xdut.xcn2.1)={vdd-0.54} v(xdut.xcn3.1)={vdd-0.54} v(xdut.xcn4.1)={vdd-0.54} v(xdut.xcn5.1)={vdd-0.54} v(xdut.xcn6.1)={vdd-0.54} v(xdut.xcn7.1)={vdd-0.54} v(xdut.xcn8.1)={vdd-0.54} v(xdut.xcn9.1)={vdd-0.54} v(xdut.xcn10.1)={vdd-0.54} v(xdut.xcn11.1)={vdd-0.54} v(xdut.xcn12.1)={vdd-0.54} v(xdut.xcn13.1)={vdd-0.54} v(xdut.xcn14.1)={vdd-0.54} v(xdut.xcn15.1)={vdd-0.54} v(xdut.xcn16.1)={vdd-0.54} v(xdut.xcn17.1)={vdd-0.54} v(xdut.xcn18.1)={vdd-0.54} v(xdut.xcn19.1)={vdd-0.54} v(xdut.xcn20.1)={vdd-0.54} v(xdut.xcn21.1)={vdd-0.54} v(xdut.xcn22.1)={vdd-0.54} v(xdut.xcn23.1)={vdd-0.54} v(xdut.xcn24.1)={vdd-0.54} v(xdut.xcn25.1)={vdd-0.54} v(xdut.xcn26.1)={vdd-0.54} v(xdut.xcn27.1)={vdd-0.54} v(xdut.xcn28.1)={vdd-0.54} v(xdut.xcn29.1)={vdd-0.54} v(xdut.xcn30.1)={vdd-0.54} v(xdut.xcn31.1)={vdd-0.54} v(xdut.xcn32.1)={vdd-0.54} v(xdut.xcn33.1)={vdd-0.54} v(xdut.xcn34.1)={vdd-0.54} v(xdut.xcn35.1)={vdd-0.54} v(xdut.xcn36.1)={vdd-0.54} v(xdut.xcn37.1)={vdd-0.54} v(xdut.xcn38.1)={vdd-0.54} v(xdut.xcn39.1)={vdd-0.54} v(xdut.xcn40.1)={vdd-0.54} v(xdut.xcn41.1)={vdd-0.54} v(xdut.xcn42.1)={vdd-0.54} v(xdut.xcn43.1)={vdd-0.54} v(xdut.xcn44.1)={vdd-0.54} v(xdut.xcn45.1)={vdd-0.54} v(xdut.xcn46.1)={vdd-0.54} v(xdut.xcn47.1)={vdd-0.54} v(xdut.xcn48.1)={vdd-0.54} v(xdut.xcn49.1)={vdd-0.54} v(xdut.xcn50.1)={vdd-0.54}
.ic v(xdut.sump)={vdd-0.54+0.6} v(xdut.sumn)={vdd-0.54} v(inp)={vcm+0.3} v(inn)={vcm} v(elsrc)={vcm+0.3} v(el)={vcm}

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
