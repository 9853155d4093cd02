lna block ac: gain at 10 Hz and the 3 dB corners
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
save outp outn
ac dec 20 1e-6 1e6
let gain_db = vdb(outp, outn)
let phase_deg = 180/pi*cph(v(outp) - v(outn))
meas ac lna_gain_10hz_db find gain_db at=10
meas ac lna_phase_10hz_deg find phase_deg at=10
let corner_db = lna_gain_10hz_db - 3
meas ac lna_f_low_hz when gain_db=corner_db rise=1
meas ac lna_f_high_hz when gain_db=corner_db fall=last
let lna_gain_10hz = 10^(lna_gain_10hz_db/20)
print lna_gain_10hz
.endc
.end
