later stages after release: input leakage, floating-node levels and a 4 s drift
.param lna_cm={vdd-0.54}
.include ../../spice/bpf.spice
.include ../../spice/pga.spice

* power-up, every node starts at 0 v
vdda vdda 0 pwl(0 0 20u {vdd})
vvcm vcm 0 {vcm}
iibb ibb 0 pwl(0 0 20u 25n)
iibbp ibbp 0 pwl(0 0 20u 5n)
iibp ibp 0 pwl(0 0 20u 25n)
iibpp ibpp 0 pwl(0 0 20u 5n)
iibs ibs 0 pwl(0 0 20u 25n)
iibsp ibsp 0 pwl(0 0 20u 5n)
vgain gain 0 {vdd}

* boost ends 1 ms before fast-settle falls, as seq does
vboost boost 0 pwl(0 0 20u {vdd} 1m {vdd} 1.00002m 0)
vfsdrive fsdrive 0 pwl(0 0 20u {vdd} 2m {vdd} 2.00002m 0)
rfs fsdrive fs 1k

* low-noise stage outputs, settled at their common mode
vlna lna 0 pwl(0 0 20u {lna_cm})
rlnap lna inp 100k
rlnan lna inn 100k

* bandpass stage into the gain stage, as in the chain
xbpf vdda 0 inp inn bpf_out vcm fs boost ibb ibbp bpf
cw_bpf bpf_out 0 10f
xpga vdda 0 bpf_out aout vcm fs boost gain ibp ibpp pga
caout aout 0 2p
xcomp 0 aout 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* a second gain stage with its input held at vcm, to separate its own drift
vsolo solo_src 0 pwl(0 0 20u {vcm})
rsolo solo_src solo_in 10k
xsolo vdda 0 solo_in solo_out vcm fs boost gain ibs ibsp pga
csolo solo_out 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vcm) v(bpf_out) v(aout) v(solo_out) v(xbpf.pos) v(xbpf.neg) v(xpga.pos) v(xpga.sum) v(xsolo.pos) v(xsolo.sum)
save v(xbpf.xota.d1) v(xbpf.xota.d2) v(xsolo.xota.d1) v(xsolo.xota.d2)
save @n.xbpf.xota.xna.nsg13_lv_nmos[ige] @n.xbpf.xota.xnb.nsg13_lv_nmos[ige]
save @n.xsolo.xota.xna.nsg13_lv_nmos[ige] @n.xsolo.xota.xnb.nsg13_lv_nmos[ige]
tran 10u 4.002 0 100u uic

let bpf_mv = 1e3*(v(bpf_out) - v(vcm))
let aout_mv = 1e3*(v(aout) - v(vcm))
let solo_mv = 1e3*(v(solo_out) - v(vcm))
let bpf_pos_mv = 1e3*(v(xbpf.pos) - v(vcm))
let solo_pos_mv = 1e3*(v(xsolo.pos) - v(vcm))
let bpf_offset_uv = 1e6*(v(xbpf.neg) - v(xbpf.pos))
let solo_offset_uv = 1e6*(v(xsolo.sum) - v(xsolo.pos))
let bpf_drains_mv = 1e3*(v(xbpf.xota.d1) - v(xbpf.xota.d2))
let solo_drains_mv = 1e3*(v(xsolo.xota.d1) - v(xsolo.xota.d2))

* gate current of each ota input, positive out of the gate into its floating node
let bpf_gate_neg_fa = -1e15*@n.xbpf.xota.xna.nsg13_lv_nmos[ige]
let bpf_gate_pos_fa = -1e15*@n.xbpf.xota.xnb.nsg13_lv_nmos[ige]
let solo_gate_sum_fa = -1e15*@n.xsolo.xota.xna.nsg13_lv_nmos[ige]
let solo_gate_pos_fa = -1e15*@n.xsolo.xota.xnb.nsg13_lv_nmos[ige]

* net current into each floating node from its slope: 5 pF on each bandpass input, 3 pF on each gain-stage input
let bpf_net_neg_fa = 5e3*deriv(v(xbpf.neg))
let bpf_net_pos_fa = 5e3*deriv(v(xbpf.pos))
let solo_net_sum_fa = 3e3*deriv(v(xsolo.sum))
let solo_net_pos_fa = 3e3*deriv(v(xsolo.pos))

* 2 ms after fast-settle falls, and 4 s after it
meas tran bpf_pos_release_mv find bpf_pos_mv at=4m
meas tran bpf_offset_release_uv find bpf_offset_uv at=4m
meas tran bpf_drains_release_mv find bpf_drains_mv at=4m
meas tran bpf_gate_neg_release_fa find bpf_gate_neg_fa at=4m
meas tran bpf_gate_pos_release_fa find bpf_gate_pos_fa at=4m
meas tran bpf_net_neg_release_fa find bpf_net_neg_fa at=4m
meas tran bpf_net_pos_release_fa find bpf_net_pos_fa at=4m
meas tran solo_pos_release_mv find solo_pos_mv at=4m
meas tran solo_offset_release_uv find solo_offset_uv at=4m
meas tran solo_drains_release_mv find solo_drains_mv at=4m
meas tran solo_gate_sum_release_fa find solo_gate_sum_fa at=4m
meas tran solo_gate_pos_release_fa find solo_gate_pos_fa at=4m
meas tran solo_net_sum_release_fa find solo_net_sum_fa at=4m
meas tran solo_net_pos_release_fa find solo_net_pos_fa at=4m

meas tran bpf_pos_4s_mv find bpf_pos_mv at=4.0
meas tran bpf_offset_4s_uv find bpf_offset_uv at=4.0
meas tran bpf_drains_4s_mv find bpf_drains_mv at=4.0
meas tran bpf_gate_neg_4s_fa find bpf_gate_neg_fa at=4.0
meas tran bpf_gate_pos_4s_fa find bpf_gate_pos_fa at=4.0
meas tran bpf_net_neg_4s_fa find bpf_net_neg_fa at=4.0
meas tran bpf_net_pos_4s_fa find bpf_net_pos_fa at=4.0
meas tran solo_pos_4s_mv find solo_pos_mv at=4.0
meas tran solo_offset_4s_uv find solo_offset_uv at=4.0
meas tran solo_drains_4s_mv find solo_drains_mv at=4.0
meas tran solo_gate_sum_4s_fa find solo_gate_sum_fa at=4.0
meas tran solo_gate_pos_4s_fa find solo_gate_pos_fa at=4.0
meas tran solo_net_sum_4s_fa find solo_net_sum_fa at=4.0
meas tran solo_net_pos_4s_fa find solo_net_pos_fa at=4.0

* outputs, times after fast-settle falls
meas tran bpf_500ms_mv find bpf_mv at=0.502
meas tran bpf_1s_mv find bpf_mv at=1.002
meas tran bpf_2s_mv find bpf_mv at=2.002
meas tran bpf_4s_mv find bpf_mv at=4.002
meas tran aout_500ms_mv find aout_mv at=0.502
meas tran aout_1s_mv find aout_mv at=1.002
meas tran aout_2s_mv find aout_mv at=2.002
meas tran aout_4s_mv find aout_mv at=4.002
meas tran solo_500ms_mv find solo_mv at=0.502
meas tran solo_1s_mv find solo_mv at=1.002
meas tran solo_2s_mv find solo_mv at=2.002
meas tran solo_4s_mv find solo_mv at=4.002

* largest excursions after release
meas tran aout_above max aout_mv from=4m to=4.002
meas tran aout_below min aout_mv from=4m to=4.002
meas tran bpf_above max bpf_mv from=4m to=4.002
meas tran bpf_below min bpf_mv from=4m to=4.002
let aout_deviation_mv = 0.5*(aout_above - aout_below + abs(aout_above + aout_below))
let bpf_deviation_mv = 0.5*(bpf_above - bpf_below + abs(bpf_above + bpf_below))
print aout_deviation_mv bpf_deviation_mv
.endc
.end
