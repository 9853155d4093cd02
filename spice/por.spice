.subckt por vdd vss por_b
* latch, q high and por_b low while vdd rises. below about 0.1 V it has no gain, and the state it keeps is set
* by leakage ratios, because no capacitor current competes with leakage on a 10 ms ramp at ff_hot, so the
* devices that hold the reset state are several times wider than those that hold the released state
* 0.8/0.2 pmos pair: q pull-up, cut by g at release so the detector need not overpower it
xqp q por_b c vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcut c g vdd vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* two 0.15/0.13 in series: weak at power-up, and on once released, so the least gate area
xqn1 q por_b qn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqn2 qn por_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 1/0.13 pair holds por_b low at power-up; off once released, and the series pair leaks 0.22 nA at ff_hot
xpn1 por_b q pn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn2 pn q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpp1 pp q vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpp2 por_b q pp vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 294 fF each hold the power-up state on ramps faster than the leakage can set it
xcq q vdd cap_cmim w=14u l=14u
xcp por_b vss cap_cmim w=14u l=14u

* level detector, powered only while por_b is low
* a sits one pmos diode below vdd, and h falls once a passes its threshold. release near 0.43 V at ff_hot,
* 0.70 V at tt and 0.92 V at ss_cold on slow ramps, and up to 0.99 V on a 10 us ramp with mismatch, below the
* 1.08 V floor
* supply switch, a series pair so that it leaks little once open
xsw1 sw por_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw2 s por_b sw vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 10/0.13 diode against the 0.15/10 load: a small drop, so ss_cold releases below 1 V
xdp a a s vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xdr a q vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* a is held at 0 V once released; the weak pair and 96 fF let the latch finish before g falls again
xaf1 a por_b af vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaf2 af por_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca a vss cap_cmim w=8u l=8u
* two inverters to g, each output slowed by 37.5 fF so that the release takes more than one time step
xhn1 h a hn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhn2 hn a vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhp h a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xch h vss cap_cmim w=5u l=5u
xgn g h vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgp1 gp h vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgp2 g h gp vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcg g vss cap_cmim w=5u l=5u
* pulls q down once xcut has opened, so two 0.15/0.13 in series are enough
xdet1 q g det vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdet2 det g vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends por
