.subckt bpf_ota vdda vss inp inn out boost ib
* bias input, five 5 na units from the 25 na sink
xpd ib ib vdda vdda sg13_lv_pmos w=5u l=8u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u

* one unit runs the stage, seven more join while boost is high
xpu nb ib vdda vdda sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb sw ib vdda vdda sg13_lv_pmos w=7u l=8u ng=7 as=2.38p ad=2.38p ps=18.76u pd=18.76u
* long switch keeps its off leakage far below the 5 na unit at ff_hot
xsw sw boost nb vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* nmos reference, 2.5 na per unit
xnd nb nb vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* tail of one unit sets gm1 for the 165 to 400 hz corner with cc
xnt tail nb vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, narrow and long so its vgs keeps the tail low when leakage lifts the inputs
xna d1 inn tail vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb d2 inp tail vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror load, narrow and long so it stays saturated at ff_hot (vsd 0.23 v)
* at 4/1 um it sat at 83 mv there, and the offset that left let out drift by 18 mv within 4 s of release. the drains
* also sit 0.15 v lower, which cuts the pair's gate tunnelling 2.4 times
xpl1 d1 d1 vdda vdda sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpl2 d2 d1 vdda vdda sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second stage, 16 load fingers against 8 sink units for 20 na
* each finger a copy of a load finger, so d2 sits on d1 and both inputs leak alike
xpo out d2 vdda vdda sg13_lv_pmos w=4.8u l=10u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xno out nb vss vss sg13_lv_nmos w=8u l=8u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u

* miller cap, sized for kT/C noise, bottom plate on the driven output
xcc d2 out cap_cmim w=55u l=55u
.ends bpf_ota
