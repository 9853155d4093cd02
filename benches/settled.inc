.include ../spice/sukfe.spice

* the summing nodes integrate femtoamperes on 20 pF; the transient op keeps reltol at 1e-5
.option reltol=1e-5

* supply, vcm and electrode offset rise together
.include rise.inc

* the chain as it stands once released: header on, bias enabled, no boost, 46 dB, code 3
esupply vdd 0 ramp 0 {vdd}
ecm_source vcm 0 ramp 0 {vcm}
vhdr hdr_b 0 0
vgain gain vdd 0
vthr1 thr_high vdd 0
xdut vdd 0 vdda elp eln vcm hdr_b vdda 0 fsl fs fs 0 gain thr_high thr_high 0 0 aout dec chain
caout aout 0 2p

* fast-settle, released in chain order during the transient op that gives the operating point
* optran holds pwl sources at their first value, so each fast-settle is a decay through a capacitor from vdda,
* turned into an edge of about 0.3 ms by a noiseless behavioural source: the low-noise stage is released after
* 1.5 ms and the miller stages after 2.5 ms, once the bias and the common-mode loop have settled
* released by the slow decay itself, vref passed to cms while the pseudo-resistors still conducted, and the
* summing nodes ran up to the tail's limit at ss_cold in some mismatch samples; a kit buffer's edge instead ended
* half of the ss_cold mismatch runs with a timestep too small, and a 40 us edge a third of those at tt
cfsl vdda fsl_rc 1n
rfsl fsl_rc 0 2.16meg
bfsl fsl 0 v = v(vdda)*0.5*(1 + tanh((v(fsl_rc) - v(vdda)/2)/40m))
cfs vdda fs_rc 1n
rfs fs_rc 0 3.6meg
bfs fs 0 v = v(vdda)*0.5*(1 + tanh((v(fs_rc) - v(vdda)/2)/40m))

* electrodes: 10 kohm in parallel with 47 nF each, 300 mV offset on elp, body at vcm
eoffset elp_source ecgp ramp 0 0.3
relp elp_source elp 10k
celp elp_source elp 47n
reln ecgn eln 10k
celn ecgn eln 47n
