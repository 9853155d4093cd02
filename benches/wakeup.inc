.include ../spice/sukfe.spice

* supplies, the system vcm buffer through 1 kohm
* vdd rises in 20 us with en low, and the run starts from the held state below without an operating point:
* the operating point of the powered-down chain has no well-defined solution and ends in nan at some corners
vsupply vdd 0 pwl(0 0 20u {vdd})
vcm_source vcm_pin 0 {vcm}
rcm vcm_pin vcm 1k

* digital inputs: 20 ns edges through 1 kohm
* the enable and strobe edges carry extra breakpoints, so the header turn-on and each latch decision are taken in ns steps
.include ../build/cases/enable.inc
ren en_pin en 1k
vclk clk_pin 0 pulse(0 {vdd} 5u 20n 20n 15.24u 30.518u {clk_pulses})
rclk clk_pin clk32k 1k
.include ../build/cases/strobe.inc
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
.ic v(xdut.vdda)=0 v(elp)={vcm+0.3} v(eln)={vcm}
.ic v(xdut.xchain.xlna.sump)={lna_cm+0.6} v(xdut.xchain.xlna.sumn)={lna_cm}
