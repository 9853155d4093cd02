.subckt lna_cmfb vdda vss outp outn cmo cms fs vref ib
* bias input, 25 nA sunk by iref
xmb ib ib vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sense pairs, 50 nA each, outputs against vref
xmta sa ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtb sb ib vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma1 dump outp sa sa sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma2 cmo vref sa sa sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb1 dump outn sb sb sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 cmo vref sb sb sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loads, cmo mirrors into the trimmed folding sinks
xmx dump dump vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmy cmo cmo vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* settling level, 3 mV from the stage's dc level at tt, 21 mV at ff_hot, between its two dc solutions at ss_cold
* a pmos over an nmos diode falls from ss_cold to ff_hot as the balance level does, where a level taken
* from vdda would rise; the pmos well sits on its gate, as the pair's wells sit on cms
xmps pre ib vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpp nx nx pre nx sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpn nx nx vss vss sg13_lv_nmos w=0.7u l=4u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* target: the settling level while fs is high, then the summing-node common mode
* after the release the outputs follow the summing nodes, so the pseudo-resistors carry no common-mode current
* wherever the gate currents take the summing nodes
xfi fsb fs vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfin fsb fs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn1 pre fs vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp1 pre fsb vref vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn2 cms fsb vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp2 cms fs vref vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lna_cmfb
