.include ../../build/cases/clock140.inc

.include ../../spice/sukfe.spice

* transient settings shared by the wake, detection and supply benches
* chgtol stays at its default: 1e-16 tripled the time points, and aout moved by under 0.05 mV without it
.option method=gear reltol=1e-4 trtol=1 pivrel=0.1

* supplies, the system vcm buffer through 1 kohm
* vdd rises in 20 us with en low, and the run starts from the held state below without an operating point:
* the operating point of the powered-down chain has no well-defined solution and ends in nan at some corners
vsupply vdd 0 pwl(0 0 20u {vdd})
vcm_source vcm_pin 0 {vcm}
rcm vcm_pin vcm 1k

* digital inputs: 20 ns edges through 1 kohm
* the enable, strobe and clock edges carry extra breakpoints, so the header turn-on, each latch decision and each
* flip-flop edge are taken in ns steps; each bench includes its own clock with the periods it needs
.include ../../build/cases/enable.inc
ren en_pin en 1k
rclk clk_pin clk32k 1k
.include ../../build/cases/strobe_50ms.inc
rstrobe strobe_pin strobe 1k
vgain gain_pin 0 {vdd}
rgain gain_pin gain 1k
* threshold code 3
vthr1 thr_high 0 {vdd}
vthr0 thr_low 0 0
rthr0 thr_high thr0 1k
rthr1 thr_high thr1 1k
rthr2 thr_low thr2 1k
rthr3 thr_low thr3 1k

* electrodes: 10 kohm in parallel with 47 nF each, 300 mV offset on elp, body at vcm
vbody ecgn 0 {vcm}
voffset elp_source ecgp 0.3
relp elp_source elp 10k
celp elp_source elp 47n
reln ecgn eln 10k
celn ecgn eln 47n

xdut vdd 0 elp eln vcm en clk32k strobe gain thr0 thr1 thr2 thr3 qrs ready aout sukfe
caout aout 0 2p
cqrs qrs 0 10f
cready ready 0 10f

* power-down state: vdda and the unpowered outputs at 0 V, the electrodes settled at their offset, and the
* low-noise input capacitors still holding the charge of an earlier active period with the offset reversed,
* which leaves sump 600 mV above the summing-node level of that period
.ic v(xdut.vdda)=0 v(elp)={vcm+0.3} v(eln)={vcm} v(elp_source)={vcm+0.3} v(ecgp)={vcm} v(ecgn)={vcm} v(vcm)={vcm}
.ic v(xdut.xchain.xlna.sump)={lna_cm+0.6} v(xdut.xchain.xlna.sumn)={lna_cm}

* uic takes a capacitor's starting voltage from its two nodes, so the source-driven nodes above and the inner
* node of each cap_cmim input unit are given too; left at 0 V they would put a volt across the electrodes
.ic v(xdut.xchain.xlna.xcp1.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp2.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp3.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp4.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp5.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp6.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp7.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp8.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp9.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp10.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp11.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp12.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp13.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp14.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp15.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp16.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp17.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp18.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp19.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp20.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp21.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp22.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp23.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp24.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp25.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp26.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp27.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp28.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp29.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp30.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp31.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp32.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp33.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp34.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp35.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp36.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp37.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp38.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp39.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp40.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp41.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp42.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp43.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp44.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp45.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp46.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp47.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp48.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp49.1)={lna_cm+0.6} v(xdut.xchain.xlna.xcp50.1)={lna_cm+0.6}
.ic v(xdut.xchain.xlna.xcn1.1)={lna_cm} v(xdut.xchain.xlna.xcn2.1)={lna_cm} v(xdut.xchain.xlna.xcn3.1)={lna_cm} v(xdut.xchain.xlna.xcn4.1)={lna_cm} v(xdut.xchain.xlna.xcn5.1)={lna_cm} v(xdut.xchain.xlna.xcn6.1)={lna_cm} v(xdut.xchain.xlna.xcn7.1)={lna_cm} v(xdut.xchain.xlna.xcn8.1)={lna_cm} v(xdut.xchain.xlna.xcn9.1)={lna_cm} v(xdut.xchain.xlna.xcn10.1)={lna_cm} v(xdut.xchain.xlna.xcn11.1)={lna_cm} v(xdut.xchain.xlna.xcn12.1)={lna_cm} v(xdut.xchain.xlna.xcn13.1)={lna_cm} v(xdut.xchain.xlna.xcn14.1)={lna_cm} v(xdut.xchain.xlna.xcn15.1)={lna_cm} v(xdut.xchain.xlna.xcn16.1)={lna_cm} v(xdut.xchain.xlna.xcn17.1)={lna_cm} v(xdut.xchain.xlna.xcn18.1)={lna_cm} v(xdut.xchain.xlna.xcn19.1)={lna_cm} v(xdut.xchain.xlna.xcn20.1)={lna_cm} v(xdut.xchain.xlna.xcn21.1)={lna_cm} v(xdut.xchain.xlna.xcn22.1)={lna_cm} v(xdut.xchain.xlna.xcn23.1)={lna_cm} v(xdut.xchain.xlna.xcn24.1)={lna_cm} v(xdut.xchain.xlna.xcn25.1)={lna_cm} v(xdut.xchain.xlna.xcn26.1)={lna_cm} v(xdut.xchain.xlna.xcn27.1)={lna_cm} v(xdut.xchain.xlna.xcn28.1)={lna_cm} v(xdut.xchain.xlna.xcn29.1)={lna_cm} v(xdut.xchain.xlna.xcn30.1)={lna_cm} v(xdut.xchain.xlna.xcn31.1)={lna_cm} v(xdut.xchain.xlna.xcn32.1)={lna_cm} v(xdut.xchain.xlna.xcn33.1)={lna_cm} v(xdut.xchain.xlna.xcn34.1)={lna_cm} v(xdut.xchain.xlna.xcn35.1)={lna_cm} v(xdut.xchain.xlna.xcn36.1)={lna_cm} v(xdut.xchain.xlna.xcn37.1)={lna_cm} v(xdut.xchain.xlna.xcn38.1)={lna_cm} v(xdut.xchain.xlna.xcn39.1)={lna_cm} v(xdut.xchain.xlna.xcn40.1)={lna_cm} v(xdut.xchain.xlna.xcn41.1)={lna_cm} v(xdut.xchain.xlna.xcn42.1)={lna_cm} v(xdut.xchain.xlna.xcn43.1)={lna_cm} v(xdut.xchain.xlna.xcn44.1)={lna_cm} v(xdut.xchain.xlna.xcn45.1)={lna_cm} v(xdut.xchain.xlna.xcn46.1)={lna_cm} v(xdut.xchain.xlna.xcn47.1)={lna_cm} v(xdut.xchain.xlna.xcn48.1)={lna_cm} v(xdut.xchain.xlna.xcn49.1)={lna_cm} v(xdut.xchain.xlna.xcn50.1)={lna_cm}
