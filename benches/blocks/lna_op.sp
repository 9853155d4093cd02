lna block operating point: input-pair gate currents, pseudo-resistor currents and the lower corner
.include ../../spice/lna.spice

* supply, bias sinks and released fast-settle
vdda vdda 0 {vdd}
iota ib_ota 0 50n
icm ib_cm 0 25n
ipr ib_pr 0 5n
vfs fs 0 0

* electrodes at vcm through 10 kohm, differential drive
vel el 0 {vcm}
vinp elp el dc 0 ac 0.5
vinn eln el dc 0 ac -0.5
rinp elp inp 10k
rinn eln inn 10k

xdut vdda 0 inp inn outp outn outn outp cm cm fs ib_ota ib_cm ib_pr lna
cwp outp 0 30f
cwn outn 0 30f

* bandpass input seen differentially, 4 pF per side to a held node
xlp outp load cap_cmim w=51.64u l=51.64u
xln outn load cap_cmim w=51.64u l=51.64u
vload load 0 {vcm}

.control
set num_threads=1
op

* gate currents of the input pair, positive into the gate; overlap parts are the totals less the channel parts
let m1_source = @n.xdut.xota.xm1.nsg13_lv_pmos[igs] - @n.xdut.xota.xm1.nsg13_lv_pmos[igcs]
let m1_drain = @n.xdut.xota.xm1.nsg13_lv_pmos[igd] - @n.xdut.xota.xm1.nsg13_lv_pmos[igcd]
let m1_channel = @n.xdut.xota.xm1.nsg13_lv_pmos[igcs] + @n.xdut.xota.xm1.nsg13_lv_pmos[igcd]
let m2_source = @n.xdut.xota.xm2.nsg13_lv_pmos[igs] - @n.xdut.xota.xm2.nsg13_lv_pmos[igcs]
let m2_drain = @n.xdut.xota.xm2.nsg13_lv_pmos[igd] - @n.xdut.xota.xm2.nsg13_lv_pmos[igcd]
let m2_channel = @n.xdut.xota.xm2.nsg13_lv_pmos[igcs] + @n.xdut.xota.xm2.nsg13_lv_pmos[igcd]
let lna_m1_gross_pa = 1e12*(abs(m1_source) + abs(m1_drain) + abs(m1_channel))
let lna_m2_gross_pa = 1e12*(abs(m2_source) + abs(m2_drain) + abs(m2_channel))
let lna_m1_net_pa = 1e12*@n.xdut.xota.xm1.nsg13_lv_pmos[ige]
let lna_m2_net_pa = 1e12*@n.xdut.xota.xm2.nsg13_lv_pmos[ige]
print lna_m1_gross_pa lna_m2_gross_pa lna_m1_net_pa lna_m2_net_pa

* pseudo-resistor currents at the summing nodes, positive out of the summing node
* nothing else conducts there, so each is the net gate current of its input device; the channel part follows
let lna_pr_p_fa = -1e15*@n.xdut.xota.xm1.nsg13_lv_pmos[ige]
let lna_pr_n_fa = -1e15*@n.xdut.xota.xm2.nsg13_lv_pmos[ige]
let lna_pr_channel_p_fa = 1e15*@n.xdut.xrp1.xp1.nsg13_lv_pmos[ids]
let lna_pr_channel_n_fa = 1e15*@n.xdut.xrn1.xp1.nsg13_lv_pmos[ids]
let lna_pr_difference_fa = lna_pr_p_fa - lna_pr_n_fa
print lna_pr_p_fa lna_pr_n_fa lna_pr_difference_fa lna_pr_channel_p_fa lna_pr_channel_n_fa

* levels
let lna_sum_p_v = v(xdut.sump)
let lna_sum_n_v = v(xdut.sumn)
let lna_out_cm_v = (v(outp) + v(outn))/2
let lna_out_diff_mv = 1e3*(v(outp) - v(outn))
let lna_cms_v = v(xdut.cms)
let lna_fold_v = v(xdut.xota.foldp)
let lna_tail_headroom_v = v(vdda) - v(xdut.xota.tail)
print lna_sum_p_v lna_sum_n_v lna_out_cm_v lna_out_diff_mv lna_cms_v lna_fold_v lna_tail_headroom_v

* saturation margin, |vds| less psp's vdss, of every device that must be saturated
* a series stack is judged as one long device, from its top drain to its bottom source against the top
* device's vdss; diodes are saturated by their connection, and the triode stack under the cascode replica and
* the switches are left out
set pmos_devices = ( xota.xmt xota.xm1 xota.xm2 xota.xmr xota.xmrf xota.xmrb xota.xmqp xota.xmqn xota.xmpn xota.xmpc )
set pmos_devices = ( $pmos_devices xcm.xmta xcm.xmtb xcm.xma1 xcm.xma2 xcm.xmb1 xcm.xmb2 xcm.xmps )
set nmos_devices = ( xota.xmcp xota.xmcn xota.xmnp xota.xmnn )
let lna_sat_margin_mv = 1e6
let lna_sat_devices = 0
set sat_worst = none
foreach device $pmos_devices
  let margin = 1e3*(abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss]))
  let lna_sat_devices = lna_sat_devices + 1
  if margin lt lna_sat_margin_mv
    let lna_sat_margin_mv = margin
    set sat_worst = $device
  end
end
foreach device $nmos_devices
  let margin = 1e3*(abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss]))
  let lna_sat_devices = lna_sat_devices + 1
  if margin lt lna_sat_margin_mv
    let lna_sat_margin_mv = margin
    set sat_worst = $device
  end
end

* stacks: top device, its drain and the bottom source
let stack_vds = vector(6)
let stack_vdss = vector(6)
let stack_vds[0] = v(vdda) - v(xdut.xota.topp)
let stack_vdss[0] = @n.xdut.xota.xmhp1a.nsg13_lv_pmos[vdss]
let stack_vds[1] = v(vdda) - v(xdut.xota.topn)
let stack_vdss[1] = @n.xdut.xota.xmhn1a.nsg13_lv_pmos[vdss]
let stack_vds[2] = v(xdut.xota.foldp)
let stack_vdss[2] = @n.xdut.xota.xmsp1.nsg13_lv_nmos[vdss]
let stack_vds[3] = v(xdut.xota.foldn)
let stack_vdss[3] = @n.xdut.xota.xmsn1.nsg13_lv_nmos[vdss]
let stack_vds[4] = v(xdut.xota.rd)
let stack_vdss[4] = @n.xdut.xota.xmrs1.nsg13_lv_nmos[vdss]
let stack_vds[5] = v(xdut.xota.vbp)
let stack_vdss[5] = @n.xdut.xota.xme1.nsg13_lv_nmos[vdss]
set stacks = ( xota.xmhp xota.xmhn xota.xmsp xota.xmsn xota.xmrs xota.xme )
let index = 0
foreach stack $stacks
  let margin = 1e3*(abs(stack_vds[index]) - abs(stack_vdss[index]))
  let lna_sat_devices = lna_sat_devices + 1
  if margin lt lna_sat_margin_mv
    let lna_sat_margin_mv = margin
    set sat_worst = $stack
  end
  let index = index + 1
end
print lna_sat_margin_mv lna_sat_devices
echo least saturation margin in $sat_worst

ac dec 20 1e-6 1e6
let gain_db = vdb(outp, outn)
meas ac lna_op_gain_10hz_db find gain_db at=10
let corner_db = lna_op_gain_10hz_db - 3
meas ac lna_op_f_low_hz when gain_db=corner_db rise=1
.endc
.end
