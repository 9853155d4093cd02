sukfe loop phase margins, each stage loaded by the next stage's own netlist
.include ../spice/lna.spice
.include ../spice/bpf.spice
.include ../spice/pga.spice

* supplies
.include rise.inc
evdda vdda 0 ramp 0 {vdd}
evcm vcm 0 ramp 0 {vcm}

* fast-settle of the miller stages, released during the transient op
* optran holds pwl sources at their first value, so fs is a step through a capacitor from vdda that
* decays in about 1 ms; the stages start from vcm as after a wake-up, and fs is 0 V for the ac.
* the low-noise stage stays released throughout, since the transient op fails in its first
* microseconds with its pseudo-resistors on
cfs vdda fs 1n
rfs fs 0 1meg

* low-noise stage
.subckt lna_loop vdda vss vcm fs outp outn fbp fbn cmo cmi
* reference and electrodes at vcm through 10 kohm
xiref vdda vss vdda ib_ota ib_cm ib_bpf ib_pga ib_prl ib_prb ib_prp iref
rinp vcm inp 10k
rinn vcm inn 10k

* stage under test, opened at its feedback and common-mode ports
xlna vdda vss inp inn outp outn fbp fbn cmo cmi vss ib_ota ib_cm ib_prl lna
cw_lna_outp outp vss 40f
cw_lna_outn outn vss 40f

* next stages
xbpf vdda vss outp outn bpf_out vcm fs vss ib_bpf ib_prb bpf
cw_bpf_out bpf_out vss 10f
xpga vdda vss bpf_out aout vcm fs vss vdda ib_pga ib_prp pga
cw_aout aout vss 20f
caout aout vss 2p
xcomp vdda vss aout vcm vss decision comp
.ends lna_loop

* bandpass stage
.subckt bpf_loop vdda vss vcm fs drive out
* reference and electrodes at vcm through 10 kohm
xiref vdda vss vdda ib_ota ib_cm ib_bpf ib_pga ib_prl ib_prb ib_prp iref
rinp vcm inp 10k
rinn vcm inn 10k

* driving stage
xlna vdda vss inp inn lna_outp lna_outn lna_outn lna_outp lna_cm lna_cm vss ib_ota ib_cm ib_prl lna
cw_lna_outp lna_outp vss 40f
cw_lna_outn lna_outn vss 40f

* stage under test, wired by hand around the break; keep it in step with spice/bpf.spice
xota vdda vss pos neg drive vss ib_bpf bpf_ota
xcinp1 neg lna_outp cap_cmim w=25.82u l=25.82u
xcinp2 neg lna_outp cap_cmim w=25.82u l=25.82u
xcinp3 neg lna_outp cap_cmim w=25.82u l=25.82u
xcinp4 neg lna_outp cap_cmim w=25.82u l=25.82u
xcfn neg out cap_cmim w=25.82u l=25.82u
xrfn out neg gate pseudores
xcinn1 pos lna_outn cap_cmim w=25.82u l=25.82u
xcinn2 pos lna_outn cap_cmim w=25.82u l=25.82u
xcinn3 pos lna_outn cap_cmim w=25.82u l=25.82u
xcinn4 pos lna_outn cap_cmim w=25.82u l=25.82u
xcfp pos vcm cap_cmim w=25.82u l=25.82u
xrfp vcm pos gate pseudores
xprb vdda vss fs vcm ib_prb gate prbias
cw_bpf_out out vss 10f

* next stages
xpga vdda vss out aout vcm fs vss vdda ib_pga ib_prp pga
cw_aout aout vss 20f
caout aout vss 2p
xcomp vdda vss aout vcm vss decision comp
.ends bpf_loop

* gain stage
.subckt pga_loop vdda vss vcm fs drive out
* reference and electrodes at vcm through 10 kohm
xiref vdda vss vdda ib_ota ib_cm ib_bpf ib_pga ib_prl ib_prb ib_prp iref
rinp vcm inp 10k
rinn vcm inn 10k

* driving stages
xlna vdda vss inp inn lna_outp lna_outn lna_outn lna_outp lna_cm lna_cm vss ib_ota ib_cm ib_prl lna
cw_lna_outp lna_outp vss 40f
cw_lna_outn lna_outn vss 40f
xbpf vdda vss lna_outp lna_outn bpf_out vcm fs vss ib_bpf ib_prb bpf
cw_bpf_out bpf_out vss 10f

* stage under test, wired by hand around the break; keep it in step with spice/pga.spice
xota vdda vss pos sum drive vss ib_pga pga_ota
xcin1 sum bpf_out cap_cmim w=25.82u l=25.82u
xcin2 sum half cap_cmim w=25.82u l=25.82u
xcf sum out cap_cmim w=25.82u l=25.82u
xrf1 out mid gate pseudores
xrf2 mid sum gate pseudores
xcfp1 pos vcm cap_cmim w=25.82u l=25.82u
xcfp2 pos vcm cap_cmim w=25.82u l=25.82u
xcfp3 pos vcm cap_cmim w=25.82u l=25.82u
xrp1 vcm pmid gate pseudores
xrp2 pmid pos gate pseudores
xprb vdda vss fs vcm ib_prp gate prbias
xgip gainb vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgin gainb vdda vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtgn bpf_out vdda half vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtgp bpf_out gainb half vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtvn vcm gainb half vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* comparator and aout pin
cw_aout out vss 20f
caout out vss 2p
xcomp vdda vss out vcm vss decision comp
.ends pga_loop

* each loop opened by a zero-volt source and a current source, both silent at dc, so the operating
* point is that of the closed chain; the low-noise outputs return crossed, outp through fbn and outn through fbp
xlna_loop vdda 0 vcm fs lna_outp lna_outn lna_fbp lna_fbn lna_cmo lna_cmi lna_loop
vlna_p lna_outp lna_fbn dc 0 ac 0
vlna_n lna_outn lna_fbp dc 0 ac 0
ilna_p 0 lna_fbn dc 0 ac 0
ilna_n 0 lna_fbp dc 0 ac 0
vlna_cm lna_cmo lna_cmi dc 0 ac 0
ilna_cm 0 lna_cmi dc 0 ac 0

xbpf vdda 0 vcm fs bpf_drive bpf_out bpf_loop
vbpf bpf_drive bpf_out dc 0 ac 0
ibpf 0 bpf_out dc 0 ac 0

xpga vdda 0 vcm fs pga_drive pga_out pga_loop
vpga pga_drive pga_out dc 0 ac 0
ipga 0 pga_out dc 0 ac 0

* the summing nodes integrate femtoamperes; the transient op keeps reltol at 1e-5, as in settled.inc
.option reltol=1e-5

.control
set num_threads=1
save lna_outp lna_outn lna_fbp lna_fbn lna_cmo lna_cmi bpf_drive bpf_out pga_drive pga_out
save vlna_p#branch vlna_n#branch vlna_cm#branch vbpf#branch vpga#branch
save vcm xlna_loop.xlna.vref xbpf.lna_outp xbpf.lna_outn xpga.bpf_out

* the pseudo-resistor nodes of the miller stages defeat newton at every corner, so the
* operating point is the released chain 100 ms after power-up, reached by a transient op
* with 20 us steps at every corner; with the 6/0.5 um low-noise pair and the bandpass load of 0.3/10 um,
* 50 us and 10 us steps ended the tt run in nan (simulator-nan)
optran 0 0 0 20u 100m 0

* operating point offsets
op
let lna_op_offset_mv = (v(lna_outp) - v(lna_outn))*1000
let lna_cm_op_offset_mv = ((v(lna_outp) + v(lna_outn))/2 - v(xlna_loop.xlna.vref))*1000
let bpf_op_offset_mv = (v(bpf_out) - v(vcm))*1000
let pga_op_offset_mv = (v(pga_out) - v(vcm))*1000
let lna_source_op_offset_mv = (v(xbpf.lna_outp) - v(xbpf.lna_outn))*1000
let bpf_source_op_offset_mv = (v(xpga.bpf_out) - v(vcm))*1000
print lna_op_offset_mv lna_cm_op_offset_mv bpf_op_offset_mv pga_op_offset_mv
print lna_source_op_offset_mv bpf_source_op_offset_mv

* voltage injection, differential
alter @vlna_p[acmag]=1
alter @vlna_n[acmag]=1
alter @vlna_n[acphase]=180
alter @vbpf[acmag]=1
alter @vpga[acmag]=1
ac dec 20 1e-6 1e7
set voltage_run = $curplot
let lna_voltage_loop = -(v(lna_outp) - v(lna_outn))/(v(lna_fbn) - v(lna_fbp))
let bpf_voltage_loop = -v(bpf_drive)/v(bpf_out)
let pga_voltage_loop = -v(pga_drive)/v(pga_out)

* current injection, differential
alter @vlna_p[acmag]=0
alter @vlna_n[acmag]=0
alter @vbpf[acmag]=0
alter @vpga[acmag]=0
alter @ilna_p[acmag]=1
alter @ilna_n[acmag]=1
alter @ilna_n[acphase]=180
alter @ibpf[acmag]=1
alter @ipga[acmag]=1
ac dec 20 1e-6 1e7
let lna_drive_current = vlna_p#branch - vlna_n#branch
let lna_current_loop = -lna_drive_current/(lna_drive_current + 2)
let bpf_current_loop = -vbpf#branch/(vbpf#branch + 1)
let pga_current_loop = -vpga#branch/(vpga#branch + 1)
let lna_voltage_loop = {$voltage_run}.lna_voltage_loop
let bpf_voltage_loop = {$voltage_run}.bpf_voltage_loop
let pga_voltage_loop = {$voltage_run}.pga_voltage_loop

* both injections combined as in tian's method
let lna_loop = (lna_voltage_loop*lna_current_loop - 1)/(lna_voltage_loop + lna_current_loop + 2)
let bpf_loop = (bpf_voltage_loop*bpf_current_loop - 1)/(bpf_voltage_loop + bpf_current_loop + 2)
let pga_loop = (pga_voltage_loop*pga_current_loop - 1)/(pga_voltage_loop + pga_current_loop + 2)

* margins
let lna_db = db(lna_loop)
let lna_deg = 180/pi*cph(lna_loop)
meas ac lna_ugf_hz when lna_db=0 fall=last
meas ac lna_phase_deg find lna_deg at=lna_ugf_hz
let lna_pm_deg = 180 + lna_phase_deg
let bpf_db = db(bpf_loop)
let bpf_deg = 180/pi*cph(bpf_loop)
meas ac bpf_ugf_hz when bpf_db=0 fall=last
meas ac bpf_phase_deg find bpf_deg at=bpf_ugf_hz
let bpf_pm_deg = 180 + bpf_phase_deg
let pga_db = db(pga_loop)
let pga_deg = 180/pi*cph(pga_loop)
meas ac pga_ugf_hz when pga_db=0 fall=last
meas ac pga_phase_deg find pga_deg at=pga_ugf_hz
let pga_pm_deg = 180 + pga_phase_deg
print lna_pm_deg bpf_pm_deg pga_pm_deg

* loop gain left at 10 hz
meas ac lna_gain_10hz_db find lna_db at=10
meas ac bpf_gain_10hz_db find bpf_db at=10
meas ac pga_gain_10hz_db find pga_db at=10
set wr_vecnames
set wr_singlescale
wrdata loops_dm.dat lna_db lna_deg bpf_db bpf_deg pga_db pga_deg

* common-mode voltage injection at cmo, low-noise stage only
alter @ibpf[acmag]=0
alter @ipga[acmag]=0
alter @ilna_p[acmag]=0
alter @ilna_n[acmag]=0
alter @vlna_cm[acmag]=1
ac dec 20 1e-6 1e7
set voltage_run = $curplot
let lna_cm_voltage_loop = -v(lna_cmo)/v(lna_cmi)

* common-mode current injection at cmi
alter @vlna_cm[acmag]=0
alter @ilna_cm[acmag]=1
ac dec 20 1e-6 1e7
let lna_cm_current_loop = -vlna_cm#branch/(vlna_cm#branch + 1)
let lna_cm_voltage_loop = {$voltage_run}.lna_cm_voltage_loop
let lna_cm_loop = (lna_cm_voltage_loop*lna_cm_current_loop - 1)/(lna_cm_voltage_loop + lna_cm_current_loop + 2)
let lna_cm_db = db(lna_cm_loop)
let lna_cm_deg = 180/pi*cph(lna_cm_loop)
meas ac lna_cm_ugf_hz when lna_cm_db=0 fall=last
meas ac lna_cm_phase_deg find lna_cm_deg at=lna_cm_ugf_hz
let lna_cm_pm_deg = 180 + lna_cm_phase_deg
print lna_cm_pm_deg
meas ac lna_cm_gain_10hz_db find lna_cm_db at=10
wrdata loops_cm.dat lna_cm_db lna_cm_deg
.endc
.end
