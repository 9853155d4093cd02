common-mode rejection at 50 Hz through matched electrodes
.include settled.inc

* one sweep carries both drives, each silenced at one frequency by an ideal series-lc trap in the bench:
* the differential drive is exactly zero at 50 hz, where the common-mode gain is read, and the common
* mode is exactly zero at 49 hz, where the differential gain is read, flat in the band. one sweep
* needs one operating point, and a second transient op in the same deck is not reliable
vdm_source dmx 0 dc 0 ac 1
rdm dmx dmn 1
ldm dmn dmt 1
cdm dmt 0 {1/(4*3.141592653589793**2*50*50)}
vcm_ac cmx 0 dc 0 ac 1
rcmac cmx cmn 1
lcmac cmn cmt 1
ccmac cmt 0 {1/(4*3.141592653589793**2*49*49)}

vbody body vcm 0
ebody ecgn body cmn 0 1
eecg ecgp ecgn dmn 0 1
.option keepopinfo

.control
set num_threads=1
* transient op as in ac.sp, linearised 5.5 ms after the low-noise release, since the common-mode gain needs no
* settled pseudo-resistor levels of the later stages
optran 0 0 0 1u 7m 0
save aout vcm ecgp ecgn vdda xdut.xlna.sump xdut.xlna.sumn xdut.xlna.xota.tail
ac lin 3 48 50
let differential_in = v(ecgp) - v(ecgn)
let differential_49hz_db = db(mag(v(aout)[1]) / mag(differential_in[1]))
let common_50hz_db = db(mag(v(aout)[2]) / mag(v(ecgn)[2]))
let leak_50hz_db = db(mag(differential_in[2]) / mag(v(ecgn)[2]))
let cmrr_50hz_db = differential_49hz_db - common_50hz_db
print differential_49hz_db common_50hz_db leak_50hz_db cmrr_50hz_db

* operating point that the sweep linearised about
setplot op1
let aout_op_offset_mv = (v(aout) - v(vcm))*1000
let lna_sum_op_v = (v(xdut.xlna.sump) + v(xdut.xlna.sumn))/2
let lna_tail_headroom_op_v = v(vdda) - v(xdut.xlna.xota.tail)
print aout_op_offset_mv lna_sum_op_v lna_tail_headroom_op_v
.endc
.end
