lna loop phase margins, the stage opened at its own ports and loaded by the bandpass stage
.include ../spice/iref.spice
.include ../spice/lna.spice
.include ../spice/bpf.spice

* supplies
.include rise.inc
evdda vdda 0 ramp 0 {vdd}
evcm vcm 0 ramp 0 {vcm}

* fast-settle of the bandpass stage, released during the transient op
* optran holds pwl sources at their first value, so fs is a step through a capacitor from vdda that
* decays in about 1 ms; the low-noise stage stays released throughout
cfs vdda fs 1n
rfs fs 0 1meg

* reference and electrodes at vcm through 10 kohm
xiref vdda 0 vdda ib_ota ib_cm ib_bpf ib_pga ib_prl ib_prb ib_prp iref
rinp vcm inp 10k
rinn vcm inn 10k

* stage under test, drawn, so its outputs carry their extracted wiring in place of an estimate
xlna vdda 0 inp inn outp outn fbp fbn cmo cmi 0 ib_ota ib_cm ib_prl lna

* load
xbpf vdda 0 outp outn bpf_out vcm fs 0 ib_bpf ib_prb bpf
cw_bpf_out bpf_out 0 10f

* breaks, silent at dc so the operating point is that of the closed stage
* the outputs return crossed, outp through fbn and outn through fbp
vbrk_p outp fbn dc 0 ac 0
vbrk_n outn fbp dc 0 ac 0
ibrk_p 0 fbn dc 0 ac 0
ibrk_n 0 fbp dc 0 ac 0
vbrk_cm cmo cmi dc 0 ac 0
ibrk_cm 0 cmi dc 0 ac 0

* the summing nodes integrate femtoamperes; the transient op keeps reltol at 1e-5, as in settled.inc
.option reltol=1e-5

.control
set num_threads=1
save outp outn fbp fbn cmo cmi bpf_out vcm xlna.vref
save vbrk_p#branch vbrk_n#branch vbrk_cm#branch

* newton fails on the pseudo-resistor nodes, so the operating point is the released stage
* 100 ms after power-up, reached by a transient op with 50 us steps at every corner
optran 0 0 0 50u 100m 0

* operating point
op
let dm_op_offset_mv = (v(outp) - v(outn))*1000
let cm_op_offset_mv = ((v(outp) + v(outn))/2 - v(xlna.vref))*1000
let bpf_op_offset_mv = (v(bpf_out) - v(vcm))*1000
print dm_op_offset_mv cm_op_offset_mv bpf_op_offset_mv

* differential voltage injection
alter @vbrk_p[acmag]=1
alter @vbrk_n[acmag]=1
alter @vbrk_n[acphase]=180
ac dec 20 1e-6 1e7
set voltage_run = $curplot
let dm_voltage_loop = -(v(outp) - v(outn))/(v(fbn) - v(fbp))

* differential current injection
alter @vbrk_p[acmag]=0
alter @vbrk_n[acmag]=0
alter @ibrk_p[acmag]=1
alter @ibrk_n[acmag]=1
alter @ibrk_n[acphase]=180
ac dec 20 1e-6 1e7
let dm_drive_current = vbrk_p#branch - vbrk_n#branch
let dm_current_loop = -dm_drive_current/(dm_drive_current + 2)
let dm_voltage_loop = {$voltage_run}.dm_voltage_loop

* differential margin, both injections combined as in tian's method
let dm_loop = (dm_voltage_loop*dm_current_loop - 1)/(dm_voltage_loop + dm_current_loop + 2)
let dm_db = db(dm_loop)
let dm_deg = 180/pi*cph(dm_loop)
meas ac dm_ugf_hz when dm_db=0 fall=last
meas ac dm_phase_deg find dm_deg at=dm_ugf_hz
meas ac dm_gain_10hz_db find dm_db at=10
let dm_pm_deg = 180 + dm_phase_deg
print dm_pm_deg
set wr_vecnames
set wr_singlescale
wrdata lna_loop_dm.dat dm_db dm_deg

* common-mode voltage injection at cmo
alter @ibrk_p[acmag]=0
alter @ibrk_n[acmag]=0
alter @ibrk_n[acphase]=0
alter @vbrk_cm[acmag]=1
ac dec 20 1e-6 1e7
set voltage_run = $curplot
let cm_voltage_loop = -v(cmo)/v(cmi)

* common-mode current injection at cmi
alter @vbrk_cm[acmag]=0
alter @ibrk_cm[acmag]=1
ac dec 20 1e-6 1e7
let cm_current_loop = -vbrk_cm#branch/(vbrk_cm#branch + 1)
let cm_voltage_loop = {$voltage_run}.cm_voltage_loop

* common-mode margin
let cm_loop = (cm_voltage_loop*cm_current_loop - 1)/(cm_voltage_loop + cm_current_loop + 2)
let cm_db = db(cm_loop)
let cm_deg = 180/pi*cph(cm_loop)
meas ac cm_ugf_hz when cm_db=0 fall=last
meas ac cm_phase_deg find cm_deg at=cm_ugf_hz
meas ac cm_gain_10hz_db find cm_db at=10
let cm_pm_deg = 180 + cm_phase_deg
print cm_pm_deg
wrdata lna_loop_cm.dat cm_db cm_deg
.endc
.end
