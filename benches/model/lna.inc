.include ../../spice/lna.spice
.include ../rise.inc
.option reltol=1e-5

* supply, bias sinks and vcm rise together
evdda vdda 0 ramp 0 {vdd}
gota ib_ota 0 ramp 0 50n
gcm ib_cm 0 ramp 0 25n
gpr ib_pr 0 ramp 0 5n

* fast-settle released 1.5 ms into the transient op, as the low-noise stage is in the chain
cfs vdda fs_rc 1n
rfs fs_rc 0 2.16meg
bfs fs 0 v = v(vdda)*0.5*(1 + tanh((v(fs_rc) - v(vdda)/2)/40m))

* electrodes at vcm through 10 kohm, differential drive
evel el 0 ramp 0 {vcm}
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
eload load 0 ramp 0 {vcm}
