lna block loops: differential and common-mode loop gain, broken at the stage's feedback and common-mode ports
.include ../../spice/lna.spice

* supply and bias sinks
vdda vdda 0 {vdd}
iota ib_ota 0 50n
icm ib_cm 0 25n
ipr ib_pr 0 5n
vfs fs 0 0

* electrodes at vcm through 10 kohm
vel el 0 {vcm}
rinp el inp 10k
rinn el inn 10k

* stage under test
xdut vdda 0 inp inn outp outn fbp fbn cmo cmi fs ib_ota ib_cm ib_pr lna
cwp outp 0 40f
cwn outn 0 40f

* next-stage load on each output, to a node held by a bench source
xlp outp load cap_cmim w={side} l={side}
xln outn load cap_cmim w={side} l={side}
vload load 0 {vcm}
.param side=51.64u

* breaks, silent at dc; the outputs return crossed, outp through fbn and outn through fbp
vbrk_p outp fbn dc 0 ac 0
vbrk_n outn fbp dc 0 ac 0
ibrk_p 0 fbn dc 0 ac 0
ibrk_n 0 fbp dc 0 ac 0
vbrk_cm cmo cmi dc 0 ac 0
ibrk_cm 0 cmi dc 0 ac 0

.control
set num_threads=1
save outp outn fbp fbn cmo cmi vbrk_p#branch vbrk_n#branch vbrk_cm#branch

* newton fails on the pseudo-resistor nodes, so the operating point comes from a transient op
* whose step is one under which it was seen to pass at tt (doc/failures/simulator-nan.rst)
optran 0 0 0 5u 100m 0

* differential loop, 4 pF per side, voltage then current injection
alter @vbrk_p[acmag]=1
alter @vbrk_n[acmag]=1
alter @vbrk_n[acphase]=180
ac dec 20 1e-6 1e7
set voltage_run = $curplot
let voltage_loop = -(v(outp) - v(outn))/(v(fbn) - v(fbp))
alter @vbrk_p[acmag]=0
alter @vbrk_n[acmag]=0
alter @ibrk_p[acmag]=1
alter @ibrk_n[acmag]=1
alter @ibrk_n[acphase]=180
ac dec 20 1e-6 1e7
let drive_current = vbrk_p#branch - vbrk_n#branch
let current_loop = -drive_current/(drive_current + 2)
let voltage_loop = {$voltage_run}.voltage_loop
let loop = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac lna_ugf_hz when loop_db=0 fall=last
meas ac lna_phase_deg find loop_deg at=lna_ugf_hz
let lna_pm_deg = 180 + lna_phase_deg
print lna_pm_deg

* common-mode loop, 4 pF per side
alter @ibrk_p[acmag]=0
alter @ibrk_n[acmag]=0
alter @vbrk_cm[acmag]=1
ac dec 20 1e-6 1e7
set voltage_run = $curplot
let voltage_loop = -v(cmo)/v(cmi)
alter @vbrk_cm[acmag]=0
alter @ibrk_cm[acmag]=1
ac dec 20 1e-6 1e7
let current_loop = -vbrk_cm#branch/(vbrk_cm#branch + 1)
let voltage_loop = {$voltage_run}.voltage_loop
let loop = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac lna_cm_ugf_heavy_hz when loop_db=0 fall=last
meas ac lna_cm_phase_heavy_deg find loop_deg at=lna_cm_ugf_heavy_hz
let lna_cm_pm_heavy_deg = 180 + lna_cm_phase_heavy_deg
print lna_cm_pm_heavy_deg
set heavy = "$&lna_cm_pm_heavy_deg"

* common-mode loop with the lighter common-mode load of the bandpass input, 0.9 pF per side
* reset rebuilds the circuit and drops the injections and the transient op, so both are set again
alterparam side=24.5u
reset
optran 0 0 0 2u 100m 0
alter @vbrk_cm[acmag]=1
ac dec 20 1e-6 1e7
set voltage_run = $curplot
let voltage_loop = -v(cmo)/v(cmi)
alter @vbrk_cm[acmag]=0
alter @ibrk_cm[acmag]=1
ac dec 20 1e-6 1e7
let current_loop = -vbrk_cm#branch/(vbrk_cm#branch + 1)
let voltage_loop = {$voltage_run}.voltage_loop
let loop = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac lna_cm_ugf_hz when loop_db=0 fall=last
meas ac lna_cm_phase_deg find loop_deg at=lna_cm_ugf_hz
let lna_cm_pm_light_deg = 180 + lna_cm_phase_deg
let lna_cm_pm_deg = lna_cm_pm_light_deg
if lna_cm_pm_light_deg > $heavy
  let lna_cm_pm_deg = $heavy
end
print lna_cm_pm_light_deg lna_cm_pm_deg
.endc
.end
