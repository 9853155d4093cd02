lna block noise: input-referred over 0.5 to 150 Hz
.include ../../spice/lna.spice

* supply, bias sinks and released fast-settle
vdda vdda 0 {vdd}
iota ib_ota 0 50n
icm ib_cm 0 25n
ipr ib_pr 0 5n
vfs fs 0 0

* electrodes at vcm through 10 kohm, the test source floats between them
vel el 0 {vcm}
vin elp el dc 0 ac 1
rinp elp inp 10k
rinn el inn 10k

xdut vdda 0 inp inn outp outn outn outp cm cm fs ib_ota ib_cm ib_pr lna
cwp outp 0 30f
cwn outn 0 30f

* bandpass input seen differentially, 4 pF per side to a held node
xlp outp load cap_cmim w=51.64u l=51.64u
xln outn load cap_cmim w=51.64u l=51.64u
vload load 0 {vcm}

.control
set num_threads=1
noise v(outp, outn) vin dec 20 0.5 150 1
setplot noise2
let lna_noise_uvrms = 1e6*inoise_total

* contributions from the output totals, scaled by the overall output-to-input ratio
* osdi devices list their input totals mislabelled and two flicker entries each, so flicker stays in the rest
let scale = (1e6*inoise_total/onoise_total)^2
let gate = onoise_total_n.xdut.xota.xm1.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xota.xm1.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xota.xm2.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xota.xm2.nsg13_lv_pmos_igd^2
let channel = onoise_total_n.xdut.xota.xm1.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xota.xm2.nsg13_lv_pmos_idid^2
let pseudo = onoise_total_n.xdut.xrp1.xp1.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xrp1.xp1.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xrp1.xp1.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xrp1.xp1.nsg13_lv_pmos_ibd^2
let pseudo = pseudo + onoise_total_n.xdut.xrp1.xp2.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xrp1.xp2.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xrp1.xp2.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xrp1.xp2.nsg13_lv_pmos_ibd^2
let pseudo = pseudo + onoise_total_n.xdut.xrp2.xp1.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xrp2.xp1.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xrp2.xp1.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xrp2.xp1.nsg13_lv_pmos_ibd^2
let pseudo = pseudo + onoise_total_n.xdut.xrp2.xp2.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xrp2.xp2.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xrp2.xp2.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xrp2.xp2.nsg13_lv_pmos_ibd^2
let pseudo = pseudo + onoise_total_n.xdut.xrn1.xp1.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xrn1.xp1.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xrn1.xp1.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xrn1.xp1.nsg13_lv_pmos_ibd^2
let pseudo = pseudo + onoise_total_n.xdut.xrn1.xp2.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xrn1.xp2.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xrn1.xp2.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xrn1.xp2.nsg13_lv_pmos_ibd^2
let pseudo = pseudo + onoise_total_n.xdut.xrn2.xp1.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xrn2.xp1.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xrn2.xp1.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xrn2.xp1.nsg13_lv_pmos_ibd^2
let pseudo = pseudo + onoise_total_n.xdut.xrn2.xp2.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut.xrn2.xp2.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.xrn2.xp2.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.xrn2.xp2.nsg13_lv_pmos_ibd^2
let electrode = onoise_total_rinp^2 + onoise_total_rinn^2
let lna_noise_pair_gate_uvrms = sqrt(scale*gate)
let lna_noise_pair_channel_uvrms = sqrt(scale*channel)
let lna_noise_pseudores_uvrms = sqrt(scale*pseudo)
let lna_noise_electrode_uvrms = sqrt(scale*electrode)
let lna_noise_rest_uvrms = sqrt(lna_noise_uvrms^2 - scale*(gate + channel + pseudo + electrode))
print lna_noise_uvrms lna_noise_pair_gate_uvrms lna_noise_pair_channel_uvrms lna_noise_pseudores_uvrms lna_noise_electrode_uvrms lna_noise_rest_uvrms
.endc
.end
