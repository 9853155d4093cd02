chain gain and band at the 46 dB setting
.include settled.inc
vbody ecgn vcm 0
vecg ecgp ecgn dc 0 ac 1
.option keepopinfo

.control
set num_threads=1
* the pseudo-resistor nodes defeat newton at every corner, so the operating point is reached by a transient op:
* the supplies rise through the rc of settled.inc, the stages are released in chain order, and the sweep
* linearises 10.5 ms after the low-noise release, with steps of a few us (50 us steps ended in nan before the
* supplies rose through an rc). the summing nodes are released at the settling level, within about 20 mV of the
* low-noise stage's own dc level (lna_op); where the chain settles after seconds is not known, so the deck prints
* the summing-node level and the tail headroom that it linearised at
* the leading zeros go straight to the transient op: newton, gmin and source stepping fail anyway,
* and with them on, an analysis after the first one takes every node at zero without a message,
* so each deck runs one analysis
optran 0 0 0 1u 12m 0
save aout vcm vdda xdut.xlna.sump xdut.xlna.sumn xdut.xlna.xota.tail
ac dec 20 1e-6 10k
wrdata ac.dat vdb(aout)
meas ac gain_10hz_db find vdb(aout) at=10
meas ac phase_10hz_rad find vp(aout) at=10
let corner_db = gain_10hz_db - 3
meas ac f_low_hz when vdb(aout)=corner_db rise=1 from=1e-6 to=10
meas ac f_high_hz when vdb(aout)=corner_db fall=1 from=10 to=10k
let phase_10hz_deg = phase_10hz_rad * 180 / pi
print phase_10hz_deg

* operating point that the sweep linearised about
setplot op1
let aout_op_offset_mv = (v(aout) - v(vcm))*1000
let lna_sum_op_v = (v(xdut.xlna.sump) + v(xdut.xlna.sumn))/2
let lna_tail_headroom_op_v = v(vdda) - v(xdut.xlna.xota.tail)
print aout_op_offset_mv lna_sum_op_v lna_tail_headroom_op_v
.endc
.end
