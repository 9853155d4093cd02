.subckt comp vdda vss inp inn clk q
* tail, off while clk is low so the idle latch draws only leakage
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 2.4 um2 each for about 4 mV offset sigma, no larger because kickback grows with area
xinp dm inp tail vss sg13_lv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn dp inn tail vss sg13_lv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled nmos, long enough that their offset divides down below the pair
xlnm om op dm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnp op om dp vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled pmos, small because they only restore the high side
xlpm om op vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpp op om vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge, 0.3 um to cut leakage while a decision is held
xrom om clk vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrop op clk vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdm dm clk vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdp dp clk vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer pairs, so both latch outputs see the same load whatever the held state
xam1p am om vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xam1n am om vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xap1p ap op vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xap1n ap op vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xam2p sb am vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xam2n sb am vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xap2p rb ap vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xap2n rb ap vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nand set-reset latch, sb low sets, rb low resets
xsp1 qh sb vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 qh ql vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1 qh sb sn vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 sn ql vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 ql rb vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 ql qh vdda vdda sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1 ql rb rn vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 rn qh vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-up preference: with sb and rb both high while the supply rises the set-reset latch has no preferred
* state, so a pmos gate capacitor of about 25 fF, several times the latch's own node, lifts ql with vdda and the
* latch comes up reset, q low. at 4 fF some mismatch samples at ss_cold still went through the balance point
xcu vdda ql vdda vdda sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffer from the low side, so q drives its load without touching the latch
xop q ql vdda vdda sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon q ql vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates on the regenerating nodes
cw_tail tail vss 2f
cw_dm dm vss 2f
cw_dp dp vss 2f
cw_om om vss 3f
cw_op op vss 3f
.ends comp
