.subckt hdr vdd vss vdda hdr_b
* 10u/0.5u: under 20 mV drop at the 4.5 uA boosted load at ss_cold, l=0.5u keeps off leakage low at ff_hot
xsw vdda hdr_b vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=1.9p ad=1.7p ps=11.4u pd=10.8u

* clamp, on while powered down, so vdda sits at 0 V instead of at the level where the header's leakage meets
* the leakage of the chain. 0.15/0.13 um leaks least of the nmos lengths (about 0.2 nA at ff_hot while awake)
* and still sinks the header's nanoamperes within microvolts
xcl vdda hdr_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends hdr
