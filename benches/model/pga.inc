.include ../../spice/pga.spice
.include ../rise.inc
.option reltol=1e-5

* supply, vcm, gain and bias sinks rise together
evdda vdda 0 ramp 0 {vdd}
evcm vcm 0 ramp 0 {vcm}
egain gain 0 ramp 0 {vdd}
gib ib 0 ramp 0 25n
gibp ibpr 0 ramp 0 5n

* fast-settle released 2.5 ms into the transient op, as the miller stages are in the chain
cfs vdda fs_rc 1n
rfs fs_rc 0 3.6meg
bfs fs 0 v = v(vdda)*0.5*(1 + tanh((v(fs_rc) - v(vdda)/2)/40m))

* bandpass output stand-in
esrc src 0 ramp 0 {vcm}
vin in_source src dc 0 ac 1
rin in_source in 10k

xdut vdda 0 in aout vcm fs 0 gain ib ibpr pga

* aout pin and the comparator input gate
caout aout 0 2p
xcomp 0 aout 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
