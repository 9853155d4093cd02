.subckt lna_cmfb vdda vss outp outn cmo cms fs vref ib
* bias input, 25 nA sunk by iref
xmb ib ib vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sense pairs, 25 nA each, outputs against vref
xmta sa ib vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtb sb ib vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma1 dump outp sa sa sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma2 cmo vref sa sa sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1 dump outn sb sb sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 cmo vref sb sb sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* loads, cmo mirrors into the trimmed folding sinks
xmx dump dump vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmy cmo cmo vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level reference, 12.5 nA
xmc1 rc ib ns vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2 ns ib vdda vdda sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 rc rc vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 vpre rc vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* settling level, one input-pair vsg plus a triode drop below vdda
xmr1 nq vpre vdda vdda sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmr3 nr vpre nq vdda sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmr2 vpre vpre nr nr sg13_lv_pmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* target: the settling level while fs is high, then the summing-node common mode
* after the release the outputs follow the summing nodes, so the pseudo-resistors carry no common-mode current
* wherever the gate currents take the summing nodes
xfi fsb fs vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfin fsb fs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn1 vpre fs vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp1 vpre fsb vref vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn2 cms fsb vref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp2 cms fs vref vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends lna_cmfb
