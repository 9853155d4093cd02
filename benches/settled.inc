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

* fast-settle, released in chain order during the transient op that gives the operating point:
* optran holds pwl sources at their first value, so each fast-settle is a step through a capacitor
* from vdda, decaying in about 0.3 ms for the low-noise stage and 1 ms for the miller stages
cfsl vdda fsl 1n
rfsl fsl 0 300k
cfs vdda fs 1n
rfs fs 0 1meg

* electrodes: 10 kohm in parallel with 47 nF each, 300 mV offset on elp, body at vcm
eoffset elp_source ecgp ramp 0 0.3
relp elp_source elp 10k
celp elp_source elp 47n
reln ecgn eln 10k
celn ecgn eln 47n
