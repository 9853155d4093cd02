current reference start-up from held states
.param tr=50u up=0
vdd vdda 0 pwl(0 {up * vdd} {tr} {vdd})
ven bias_en 0 pwl(0 {up * vdd} {tr} {vdd})

* five copies enabled with vdda rising, so no disable switch helps
x1 vdda 0 bias_en s1 vdda vdda vdda vdda vdda vdda iref
x2 vdda 0 bias_en s2 vdda vdda vdda vdda vdda vdda iref
x3 vdda 0 bias_en s3 vdda vdda vdda vdda vdda vdda iref
x4 vdda 0 bias_en s4 vdda vdda vdda vdda vdda vdda iref
x5 vdda 0 bias_en s5 vdda vdda vdda vdda vdda vdda iref
vs1 vdda s1 0
vs2 vdda s2 0
vs3 vdda s3 0
vs4 vdda s4 0
vs5 vdda s5 0

* held gates: both at vss, both at vdd, crossed, both mid-rail, and the zero-current rails, with kick discharged except in x3
.ic v(x1.vgp)=0 v(x1.vgn)=0 v(x1.kick)=0
.ic v(x2.vgp)={vdd} v(x2.vgn)={vdd} v(x2.kick)=0
.ic v(x3.vgp)=0 v(x3.vgn)={vdd} v(x3.kick)={vdd}
.ic v(x4.vgp)={vdd/2} v(x4.vgn)={vdd/2} v(x4.kick)=0
.ic v(x5.vgp)={vdd} v(x5.vgn)=0 v(x5.kick)=0

* vdda settled with the disable switches on the zero-current rails, then bias_en
vlate late 0 pwl(0 0 0.3m 0 {0.3m + 20n} {vdd})
x6 vdda 0 late s6 vdda vdda vdda vdda vdda vdda iref
vs6 vdda s6 0

.option method=gear reltol=1e-4
.tran 1u 2m uic
.control
set num_threads=1
save i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) v(late)
* boost and fast-settle start 16 clk32k cycles after bias_en rises, and the reference must carry them
let bias_step = 16 / 32768
let low = 25n
let high = 150n

* vdda rising
run
meas tran i1 avg i(vs1) from=1.8m to=2m
meas tran i2 avg i(vs2) from=1.8m to=2m
meas tran i3 avg i(vs3) from=1.8m to=2m
meas tran i4 avg i(vs4) from=1.8m to=2m
meas tran i5 avg i(vs5) from=1.8m to=2m
meas tran enable when v(late)=0.5 rise=1
let ready = enable + bias_step
meas tran i6 find i(vs6) at=$&ready
let rising_failed = (i1 lt low) + (i2 lt low) + (i3 lt low) + (i4 lt low) + (i5 lt low) + (i1 gt high) + (i2 gt high) + (i3 gt high) + (i4 gt high) + (i5 gt high) + (i6 lt low) + (i6 gt high)
set first_failed = $&rising_failed

* vdda and bias_en up
* without uic, so that the operating point holds the .ic states until t = 0. Under uic the devices' inner
* gate nodes start at 0 V and take part of a held gate's charge at the first step.
alterparam up=1
reset
tran 1u 0.5m
meas tran j1 find i(vs1) at=$&bias_step
meas tran j2 find i(vs2) at=$&bias_step
meas tran j3 find i(vs3) at=$&bias_step
meas tran j4 find i(vs4) at=$&bias_step
meas tran j5 find i(vs5) at=$&bias_step
let failed = $first_failed + (j1 lt low) + (j2 lt low) + (j3 lt low) + (j4 lt low) + (j5 lt low) + (j1 gt high) + (j2 gt high) + (j3 gt high) + (j4 gt high) + (j5 gt high)
print failed
.endc
.end
