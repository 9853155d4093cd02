.subckt lna_ota vdda vss inp inn outp outn cmi cms ib
* bias input, 50 nA sunk by iref
xmpb ib ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, 15 units, one of them for the replica
xmt tail ib vdda vdda sg13_lv_pmos w=15u l=4u ng=15 as=5.1p ad=5.1p ps=50.06u pd=50.06u

* input pair, wells on the tail
* wide and short because gate tunnelling, not the pseudo-resistors, sets the summing-node dc level and noise
xm1 foldn inp tail tail sg13_lv_pmos w=80u l=1u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u
xm2 foldp inn tail tail sg13_lv_pmos w=80u l=1u ng=8 as=27.2p ad=27.2p ps=165.44u pd=165.44u

* replica of one input device at its current density, hung from the tail
* its gate sits one pair vsg below the tail, which is where the summing nodes are, so cms is their common mode
xmr cms cms tail tail sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrs cms nb vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* fixed folding sinks, six units of the nb branch
xmsp foldp nb vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn foldn nb vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trimmed folding sinks driven by the common-mode loop
xmcp foldp cmi vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmcn foldn cmi vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u

* nmos cascodes
xmnp outp vbn foldp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnn outn vbn foldn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos cascodes and top sources, 50 nA each
xmqp outp vbp topp vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqn outn vbp topn vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhp topp ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn topn ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos bias, 50 nA into a stacked diode of one sixth the sink density
xmpn nb ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1 nb nb nd1 vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2 nd1 nb nd2 vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd3 nd2 nb vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nmos cascode gate, a cascode replica over a triode stack that holds the folding node near 0.2 V at every corner
xmpc vbn ib vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb0 vbn vbn nb1 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1 nb1 vbn nb2 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb2 nb2 vbn nb3 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb3 nb3 vbn nb4 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb4 nb4 vbn vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pmos cascode gate, 50 nA from a copy of the nb stack through a long diode
xme1 vbp nb ne1 vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme2 ne1 nb ne2 vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xme3 ne2 nb vss vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb6 vbp vbp vdda vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lna_ota
