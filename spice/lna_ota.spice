.subckt lna_ota vdda vss inp inn outp outn cmi cms ib
* bias input, 50 nA sunk by iref
xmpb ib ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, three units: two for the pair, one for the replica
xmt tail ib vdda vdda sg13_lv_pmos w=3u l=4u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u

* input pair, 50 nA each, wells on cms
* the summing nodes settle where source-overlap tunnelling (set by vsg) meets drain-overlap tunnelling (set by the
* gate-to-drain voltage), so the tail sits about two vsg above the folding node; 6u at 50 nA and wells
* forward-biased by one vsg lower vsg, and with it the balance level, for 100 mV of tail headroom at ss_cold (4u
* starves the tail there); the differential gate current grows with w/l, so w goes no further
* the channel stays short to keep the channel tunnelling small
xm1 foldn inp tail cms sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2 foldp inn tail cms sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* replica of an input device, hung from the tail, its gate on cms
* a follower holds its drain one pmos vsg below cms, near the folding level where the pair's drains sit, and
* moves cms until the replica carries its 50 nA, so cms is the summing nodes' common mode
xmr rd cms tail cms sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmrs1 rd nb nr1 vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmrs2 nr1 nb nr2 vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmrs3 nr2 nb vss vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* 24/0.5 for a small vsg, so rd sits at the folding level: at 6/0.5 rd was 34 mV above the sink stack's
* saturation edge at ff_hot, the stack's conductance let common mode move 33 nA/V between the replica and the
* pair, and the common-mode loop's trimmed sinks turned that into a differential output
xmrf vss rd cms cms sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
xmrb cms ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fixed folding sinks, 100 nA, stacks of four 1u/10u fingers over the nb stack of two
* large area because their offset reaches the input at twice its size
xmsp1 foldp nb nsp1 vss sg13_lv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmsp2 nsp1 nb nsp2 vss sg13_lv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmsp3 nsp2 nb vss vss sg13_lv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmsn1 foldn nb nsn1 vss sg13_lv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmsn2 nsn1 nb nsn2 vss sg13_lv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmsn3 nsn2 nb vss vss sg13_lv_nmos w=4u l=10u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u

* trimmed folding sinks driven by the common-mode loop, 50 nA nominal, 0 to 100 nA
* the nominal current sits well above the zero-gate leakage that 4u/4u sinks showed at ff_hot (16 nA)
xmcp foldp cmi vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmcn foldn cmi vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* nmos cascodes
xmnp outp vbn foldp vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnn outn vbn foldn vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos cascodes
xmqp outp vbp topp vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqn outn vbp topn vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* top sources, 100 nA each, four parallel pairs of series 1u/4u units of the ib diode
* the units keep the mirror ratio at every corner, and the area keeps their offset, which reaches the input
* at twice its size, under 0.8 mV
xmhp1a topp ib nhp1 vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp1b nhp1 ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp2a topp ib nhp2 vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp2b nhp2 ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp3a topp ib nhp3 vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp3b nhp3 ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp4a topp ib nhp4 vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp4b nhp4 ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn1a topn ib nhn1 vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn1b nhn1 ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn2a topn ib nhn2 vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn2b nhn2 ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn3a topn ib nhn3 vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn3b nhn3 ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn4a topn ib nhn4 vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn4b nhn4 ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos bias, 50 nA into a stack of three 2u/10u devices of two fingers
xmpn nb ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1 nb nb nd1 vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmd2 nd1 nb nd2 vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmd3 nd2 nb vss vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* nmos cascode gate, a cascode replica over a triode stack that holds the folding node near 0.19 V at every corner
* the input devices' drains sit there, and a lower level would lower their balance level but leave the sinks
* out of saturation at ff_hot
xmpc vbn ib vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb0 vbn vbn nb1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1 nb1 vbn nb2 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb2 nb2 vbn nb3 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb3 nb3 vbn nb4 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmb4 nb4 vbn vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pmos cascode gate, 50 nA from a copy of the nb stack through a long diode
xme1 vbp nb ne1 vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xme2 ne1 nb ne2 vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xme3 ne2 nb vss vss sg13_lv_nmos w=2u l=10u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmb6 vbp vbp vdda vdda sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lna_ota
