.include pga_ota.spice
.include pseudores.spice
.include prbias.spice

.subckt pga vdda vss in out vcm fs boost gain ib ib_pr
xota vdda vss pos sum out boost ib pga_ota

* input caps, the switched half moves between in and vcm
* at 40 db the half rests on vcm, the dc level of in, so it holds the same charge in either position, a gain change
* moves no charge onto cf and aout takes its new gain at once; tied to vss it stepped aout by 0.6 v to a rail, and a
* fast-settle cannot clear that on a live r-wave
xcin1 sum in cap_cmim w=25.82u l=25.82u
xcin2 sum half cap_cmim w=25.82u l=25.82u
xcf sum out cap_cmim w=25.82u l=25.82u

* two pseudo-resistors in series to lower the corner at ff_hot
xrf1 out mid gate pseudores
xrf2 mid sum gate pseudores

* matched return of the non-inverting input
* the same pseudo-resistor pair and the same 3 pf as the summing node (cin, the switched half and cf), so the leakage
* that moves a floating node by seconds-long drifts, and the charge that the gates inject at release, move both
* inputs alike and leave aout; with 1 pf here aout moved by twice the drift of pos
xcfp1 pos vcm cap_cmim w=25.82u l=25.82u
xcfp2 pos vcm cap_cmim w=25.82u l=25.82u
xcfp3 pos vcm cap_cmim w=25.82u l=25.82u
xrp1 vcm pmid gate pseudores
xrp2 pmid pos gate pseudores

xprb vdda vss fs vcm ib_pr gate prbias

* gain inverter on vdda, input from the vdd pin
xgip gainb gain vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgin gainb gain vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* transmission gate to the switched half at 46 db, and its switch to vcm at 40 db
* the vcm switch is an nmos alone: a pmos there would forward-bias its drain into the well on vdda whenever the
* header is off and vcm is driven, and at its 0.48 v of drive at 1.08 v the nmos still settles the half well
* inside the 4 ms before aout is judged
xtgn in gain half vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtgp in gainb half vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtvn vcm gainb half vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pga
