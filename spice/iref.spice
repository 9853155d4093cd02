.subckt iref vdda vss bias_en ib_lna ib_cm ib_bpf ib_pga ib_prl ib_prb ib_prp
* core: 1:1 pmos mirror over an 8:1 nmos pair, I = n ut ln8 / R, about 50 nA at tt
* 1u/8u nmos unit: this lv nmos leaks nA at vgs=0 when wide and long, so the unit is narrow to keep vgs near 0.2 V
xmn1 vgn vgn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 vgp vgn src vss sg13_lv_nmos w=8u l=8u ng=8 as=1.8p ad=1.5p ps=12u pd=10u
* long pmos for mirror accuracy and low output conductance
xmp1 vgp vgp vdda vdda sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 vgn vgp vdda vdda sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 2 Mohm of rppd in fourteen 270 um segments, flat over temperature
xr1 src r1 vss rppd w=0.5u l=270u
xr2 r1 r2 vss rppd w=0.5u l=270u
xr3 r2 r3 vss rppd w=0.5u l=270u
xr4 r3 r4 vss rppd w=0.5u l=270u
xr5 r4 r5 vss rppd w=0.5u l=270u
xr6 r5 r6 vss rppd w=0.5u l=270u
xr7 r6 r7 vss rppd w=0.5u l=270u
xr8 r7 r8 vss rppd w=0.5u l=270u
xr9 r8 r9 vss rppd w=0.5u l=270u
xr10 r9 r10 vss rppd w=0.5u l=270u
xr11 r10 r11 vss rppd w=0.5u l=270u
xr12 r11 r12 vss rppd w=0.5u l=270u
xr13 r12 r13 vss rppd w=0.5u l=270u
xr14 r13 vss vss rppd w=0.5u l=270u

* disable: both gates to their zero-current rails while bias_en is low
xinv enb bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinn enb bias_en vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffp vgp bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn vgn enb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* start-up: kick is precharged high while bias_en is low, and pulls vgp down until vgn rises
* at zero current with bias_en high this pmos leaks kick up at ff_hot, but at tt and ss_cold the sense out-leaks it and kick stays low
xkl kick vdda vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge kick while disabled, so start-up does not wait for leakage
xkp kick bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sense: copy of the core nmos sinks 50 nA once running and holds kick low
xks kick vgn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst1 vgp kick st vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst2 st bias_en vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sinks: 1u/8u is 50 nA, 0.5u/8u 25 nA, 0.15u/8u about 7 nA
xo1 ib_lna vgn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2 ib_cm vgn vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo3 ib_bpf vgn vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo4 ib_pga vgn vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo5 ib_prl vgn vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xo6 ib_prb vgn vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xo7 ib_prp vgn vss vss sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends iref
