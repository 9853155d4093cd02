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

* start-up: kick pulls vgp down until the sense holds it low
* pull-up: thirty 0.15u/10u pmos in series for a few tens of nA, core running or not, because at zero current the sense leaks more than an off pmos supplies
* gates on vss, since this much oxide at a full volt tunnels nanoamperes, which on vgn would move the core current
* one well per pmos on its source: with the wells on vdda, ngspice stopped with a timestep too small in some mismatch runs of the startup bench as the branch acted on a supply ramp
* with vgn held at vss while disabled, the same stack precharges kick
xpull1 pull1 vss vdda vdda sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull2 pull2 vss pull1 pull1 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull3 pull3 vss pull2 pull2 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull4 pull4 vss pull3 pull3 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull5 pull5 vss pull4 pull4 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull6 pull6 vss pull5 pull5 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull7 pull7 vss pull6 pull6 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull8 pull8 vss pull7 pull7 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull9 pull9 vss pull8 pull8 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull10 pull10 vss pull9 pull9 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull11 pull11 vss pull10 pull10 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull12 pull12 vss pull11 pull11 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull13 pull13 vss pull12 pull12 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull14 pull14 vss pull13 pull13 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull15 pull15 vss pull14 pull14 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull16 pull16 vss pull15 pull15 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull17 pull17 vss pull16 pull16 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull18 pull18 vss pull17 pull17 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull19 pull19 vss pull18 pull18 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull20 pull20 vss pull19 pull19 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull21 pull21 vss pull20 pull20 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull22 pull22 vss pull21 pull21 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull23 pull23 vss pull22 pull22 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull24 pull24 vss pull23 pull23 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull25 pull25 vss pull24 pull24 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull26 pull26 vss pull25 pull25 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull27 pull27 vss pull26 pull26 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull28 pull28 vss pull27 pull27 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull29 pull29 vss pull28 pull28 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpull30 kick vss pull29 pull29 sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sense: five core units out-sink the pull-up more than tenfold and hold kick within a few mV of vss, since every mV on kick raises what xst1 leaks from vgp, and with it the core current at ff_hot
xks kick vgn vss vss sg13_lv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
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
