.include ../../spice/bpf.spice
.include ../../spice/pga.spice
.include ../rise.inc
.option reltol=1e-5

* supplies, the load stage on its own rail, vcm and bias sinks rise together
evdda vdda 0 ramp 0 {vdd}
evddl vddl 0 ramp 0 {vdd}
evcm vcm 0 ramp 0 {vcm}
gib ib 0 ramp 0 25n
gibp ibpr 0 ramp 0 5n
gibl ibl 0 ramp 0 25n
giblp iblp 0 ramp 0 5n

* fast-settle released 2.5 ms into the transient op, as the miller stages are in the chain
cfs vdda fs_rc 1n
rfs fs_rc 0 3.6meg
bfs fs 0 v = v(vdda)*0.5*(1 + tanh((v(fs_rc) - v(vdda)/2)/40m))

* low-noise stage outputs around its own common mode, through its output resistance
esrc src 0 ramp 0 {vcm-0.1}
vinp srcp src dc 0 ac 0.5
vinn srcn src dc 0 ac -0.5
rsp srcp inp 100k
rsn srcn inn 100k

xdut vdda 0 inp inn out vcm fs 0 ib ibpr bpf
xload vddl 0 out aout vcm fs 0 vddl ibl iblp pga
caout aout 0 2p
