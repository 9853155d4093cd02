* supplies rise from zero through one rc of 20 us, which the transient op integrates: with a source at its
* full value from the first step, and with optran's own ramp as well, the first newton pass met the full supply
* with every other node at zero, and the kit's mos model, which has no voltage limiting, went to nan from there
* (doc/failures/simulator-nan.rst). each deck drives its supplies from v(ramp) through ideal controlled sources,
* so the ac and noise analyses see ideal supplies, and the resistor adds no noise
vramp ramp_source 0 1
rramp ramp_source ramp 20k noisy=0
cramp ramp 0 1n
