later-stage ota inputs: gate currents at the release level and the dc level of a floating input
.include ../../spice/bpf_ota.spice
.include ../../spice/pga_ota.spice
.include ../../spice/pseudores.spice
.include ../../spice/prbias.spice

* supply, bias sinks and released fast-settle
vdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
iibb ibb 0 25n
iibp ibp 0 25n
iprb iprb 0 5n
iprp iprp 0 5n
vboost boost 0 0
vfs fs 0 0

* each ota as a follower, its non-inverting input held by a source against vcm in place of the floating node,
* which is returned to vcm as in its stage
vbpf bpf_in vcm 0
xbpf vdda 0 bpf_in bpf_out bpf_out boost ibb bpf_ota
xbpf_return vcm bpf_in bpf_gate pseudores
xbpf_bias vdda 0 fs vcm iprb bpf_gate prbias

vpga pga_in vcm 0
xpga vdda 0 pga_in pga_out pga_out boost ibp pga_ota
xpga_return1 vcm pga_mid pga_gate pseudores
xpga_return2 pga_mid pga_in pga_gate pseudores
xpga_bias vdda 0 fs vcm iprp pga_gate prbias

.control
set num_threads=1

* inputs at vcm, where fast-settle leaves them
op

* gate currents, positive into the gate; xna takes the inverting input, xnb the non-inverting one
foreach stage bpf pga
  foreach device xna xnb
    foreach part ige igs igd igcs igcd
      let {$stage}_{$device}_{$part}_fa = 1e15*@n.x{$stage}.{$device}.nsg13_lv_nmos[{$part}]
      print {$stage}_{$device}_{$part}_fa
    end
  end
end

* a net current out of the source is the current that would charge the floating node
let bpf_node_release_fa = 1e15*vbpf#branch
let pga_node_release_fa = 1e15*vpga#branch
let bpf_offset_release_uv = 1e6*(v(bpf_out) - v(bpf_in))
let pga_offset_release_uv = 1e6*(v(pga_out) - v(pga_in))
let bpf_drains_release_mv = 1e3*(v(xbpf.d1) - v(xbpf.d2))
let pga_drains_release_mv = 1e3*(v(xpga.d1) - v(xpga.d2))
let bpf_d1_v = v(xbpf.d1)
let pga_d1_v = v(xpga.d1)
print bpf_node_release_fa pga_node_release_fa bpf_offset_release_uv pga_offset_release_uv
print bpf_drains_release_mv pga_drains_release_mv bpf_d1_v pga_d1_v

* dc level of each floating input against vcm, where the net current into it is zero, the follower error there,
* and the highest input level at which the follower stays within 1 mV
dc vbpf -0.2 0.7 2m
let bpf_node_fa = 1e15*vbpf#branch
let bpf_level = 1e3*(v(bpf_in) - v(vcm))
let bpf_error_mv = 1e3*(v(bpf_out) - v(bpf_in))
let bpf_error_size_mv = abs(bpf_error_mv)
meas dc bpf_dc_level_mv find bpf_level when bpf_node_fa=0
meas dc bpf_error_at_dc_mv find bpf_error_mv when bpf_node_fa=0
meas dc bpf_top_mv find bpf_level when bpf_error_size_mv=1 rise=last
dc vpga -0.2 0.7 2m
let pga_node_fa = 1e15*vpga#branch
let pga_level = 1e3*(v(pga_in) - v(vcm))
let pga_error_mv = 1e3*(v(pga_out) - v(pga_in))
let pga_error_size_mv = abs(pga_error_mv)
meas dc pga_dc_level_mv find pga_level when pga_node_fa=0
meas dc pga_error_at_dc_mv find pga_error_mv when pga_node_fa=0
meas dc pga_top_mv find pga_level when pga_error_size_mv=1 rise=last
.endc
.end
