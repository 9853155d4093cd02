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

* input-referred contributions in V^2
* ngspice 45 names an osdi device's total with a trailing space, hence the quotes, and stores its output total
* in the input entry of its first source (idid for psp), so channel noise is the device total less its other sources
* psp lists two entries named flicker, and a name finds the channel one, whose density falls as 1/f
* the other belongs to the edge device, which swedge = 0 turns off in this kit
let gate = 0
let flicker = 0
let channel = 0
foreach device xm1 xm2
  let device_total = "inoise_total_n.xdut.xota.{$device}.nsg13_lv_pmos "^2
  let device_gate = inoise_total_n.xdut.xota.{$device}.nsg13_lv_pmos_igs^2 + inoise_total_n.xdut.xota.{$device}.nsg13_lv_pmos_igd^2
  let device_flicker = inoise_total_n.xdut.xota.{$device}.nsg13_lv_pmos_flicker^2
  let parasitics = 0
  foreach source rgate rsource rdrain rbulk rwell rjuns rjund ibs ibd
    let parasitics = parasitics + inoise_total_n.xdut.xota.{$device}.nsg13_lv_pmos_{$source}^2
  end
  let gate = gate + device_gate
  let flicker = flicker + device_flicker
  let channel = channel + device_total - device_gate - device_flicker - parasitics
end

* pseudo-resistors
let pseudo = 0
let lna_noise_pseudores_entries = 0
foreach resistor xrp1 xrp2 xrn1 xrn2
  foreach device xp1 xp2
    let share = "inoise_total_n.xdut.{$resistor}.{$device}.nsg13_lv_pmos "^2
    let pseudo = pseudo + share
    let lna_noise_pseudores_entries = lna_noise_pseudores_entries + (share gt 0)
  end
end

let electrode = inoise_total_rinp^2 + inoise_total_rinn^2
let rest = inoise_total^2 - gate - flicker - channel - pseudo - electrode
print lna_noise_pseudores_entries

* checks
if lna_noise_pseudores_entries eq 0
  echo error: no pseudo-resistor noise reaches the input
  quit 1
end
if flicker eq 0
  echo error: the input pair shows no flicker entry, so its entries are no longer told apart by name
  quit 1
end
if rest lt 0
  echo error: the contributions exceed the total
  quit 1
end

let lna_noise_pair_gate_uvrms = 1e6*sqrt(gate)
let lna_noise_pair_flicker_uvrms = 1e6*sqrt(flicker)
let lna_noise_pair_channel_uvrms = 1e6*sqrt(channel)
let lna_noise_pseudores_uvrms = 1e6*sqrt(pseudo)
let lna_noise_electrode_uvrms = 1e6*sqrt(electrode)
let lna_noise_rest_uvrms = 1e6*sqrt(rest)
print lna_noise_uvrms lna_noise_pair_gate_uvrms lna_noise_pair_flicker_uvrms lna_noise_pair_channel_uvrms lna_noise_pseudores_uvrms lna_noise_electrode_uvrms lna_noise_rest_uvrms
.endc
.end
