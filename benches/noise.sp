input-referred noise of the chain from 0.5 to 150 Hz
.include settled.inc
vbody ecgn vcm 0
vecg ecgp ecgn dc 0 ac 1
.option keepopinfo

.control
set num_threads=1
* transient op as in ac.sp, linearised 10.5 ms after the low-noise release, for the same reasons
optran 0 0 0 1u 12m 0
noise v(aout, vcm) vecg dec 20 0.5 150 1
setplot noise1
wrdata noise.dat inoise_spectrum
setplot noise2
let input_uvrms = 1e6 * inoise_total
let output_uvrms = 1e6 * onoise_total

* input-referred contributions in V^2
* ngspice 45 names an osdi device's total with a trailing space, hence the quotes, and stores its output total
* in the input entry of its first source (idid for psp), so channel noise is the device total less its other sources
* psp lists two entries named flicker, and a name finds the channel one, whose density falls as 1/f
* the other belongs to the edge device, which swedge = 0 turns off in this kit
set pair = xdut.xlna.xota
let pair_gate = 0
let pair_flicker = 0
let pair_channel = 0
foreach device xm1 xm2
  let device_total = "inoise_total_n.{$pair}.{$device}.nsg13_lv_pmos "^2
  let gate = inoise_total_n.{$pair}.{$device}.nsg13_lv_pmos_igs^2 + inoise_total_n.{$pair}.{$device}.nsg13_lv_pmos_igd^2
  let flicker = inoise_total_n.{$pair}.{$device}.nsg13_lv_pmos_flicker^2
  let parasitics = 0
  foreach source rgate rsource rdrain rbulk rwell rjuns rjund ibs ibd
    let parasitics = parasitics + inoise_total_n.{$pair}.{$device}.nsg13_lv_pmos_{$source}^2
  end
  let pair_gate = pair_gate + gate
  let pair_flicker = pair_flicker + flicker
  let pair_channel = pair_channel + device_total - gate - flicker - parasitics
end

* pseudo-resistors of all stages
let pseudores = 0
let pseudores_entries = 0
foreach resistor xlna.xrp1 xlna.xrp2 xlna.xrn1 xlna.xrn2 xbpf.xrfn xbpf.xrfp xpga.xrf1 xpga.xrf2 xpga.xrp1 xpga.xrp2
  foreach device xp1 xp2
    let share = "inoise_total_n.xdut.{$resistor}.{$device}.nsg13_lv_pmos "^2
    let pseudores = pseudores + share
    let pseudores_entries = pseudores_entries + (share gt 0)
  end
end

* rppd of iref and rhigh of the threshold ladder
let poly = 0
let rppd_entries = 0
let index = 1
while index le 14
  let share = "inoise_total_n.xdut.xiref.xr{$&index}.nr1 "^2
  let poly = poly + share
  let rppd_entries = rppd_entries + (share gt 0)
  let index = index + 1
end
let rhigh_entries = 0
let index = 0
while index lt 64
  let share = "inoise_total_n.xdut.xdac.xr{$&index}.nr1 "^2
  let poly = poly + share
  let rhigh_entries = rhigh_entries + (share gt 0)
  let index = index + 1
end

let rest = inoise_total^2 - pair_gate - pair_flicker - pair_channel - pseudores - poly
let pair_gate_uvrms = 1e6 * sqrt(pair_gate)
let pair_flicker_uvrms = 1e6 * sqrt(pair_flicker)
let pair_channel_uvrms = 1e6 * sqrt(pair_channel)
let pseudores_uvrms = 1e6 * sqrt(pseudores)
let poly_uvrms = 1e6 * sqrt(poly)
print pseudores_entries rppd_entries rhigh_entries

* checks
if pseudores_entries eq 0
  echo error: no pseudo-resistor noise reaches the input
  quit 1
end
if rppd_entries eq 0
  echo error: no rppd noise reaches the input
  quit 1
end
if pair_flicker eq 0
  echo error: the input pair shows no flicker entry, so its entries are no longer told apart by name
  quit 1
end
if rest lt 0
  echo error: the contributions exceed the total
  quit 1
end

let rest_uvrms = 1e6 * sqrt(rest)
print input_uvrms output_uvrms pair_gate_uvrms pair_flicker_uvrms pair_channel_uvrms pseudores_uvrms poly_uvrms rest_uvrms

* operating point that the analysis linearised about
setplot op1
let lna_sum_op_v = (v(xdut.xlna.sump) + v(xdut.xlna.sumn))/2
let lna_tail_headroom_op_v = v(vdda) - v(xdut.xlna.xota.tail)
print lna_sum_op_v lna_tail_headroom_op_v
.endc
.end
