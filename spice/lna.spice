.include lna_ota.spice
.include lna_cmfb.spice
.include pseudores.spice
.include prbias.spice

.subckt lna vdda vss inp inn outp outn fbp fbn cmo cmi fs ib_ota ib_cm ib_pr
xota vdda vss sump sumn outp outn cmi cms ib_ota lna_ota
xcm vdda vss outp outn cmo cms fs vref ib_cm lna_cmfb
xbias vdda vss fs vref ib_pr gate prbias

* each side crosses over, so the stage is non-inverting from inp-inn to outp-outn
* cin, 50 units of 0.4 pF per side, top plates on the summing nodes
xcp1 sump inp cap_cmim w=16.33u l=16.33u
xcp2 sump inp cap_cmim w=16.33u l=16.33u
xcp3 sump inp cap_cmim w=16.33u l=16.33u
xcp4 sump inp cap_cmim w=16.33u l=16.33u
xcp5 sump inp cap_cmim w=16.33u l=16.33u
xcp6 sump inp cap_cmim w=16.33u l=16.33u
xcp7 sump inp cap_cmim w=16.33u l=16.33u
xcp8 sump inp cap_cmim w=16.33u l=16.33u
xcp9 sump inp cap_cmim w=16.33u l=16.33u
xcp10 sump inp cap_cmim w=16.33u l=16.33u
xcp11 sump inp cap_cmim w=16.33u l=16.33u
xcp12 sump inp cap_cmim w=16.33u l=16.33u
xcp13 sump inp cap_cmim w=16.33u l=16.33u
xcp14 sump inp cap_cmim w=16.33u l=16.33u
xcp15 sump inp cap_cmim w=16.33u l=16.33u
xcp16 sump inp cap_cmim w=16.33u l=16.33u
xcp17 sump inp cap_cmim w=16.33u l=16.33u
xcp18 sump inp cap_cmim w=16.33u l=16.33u
xcp19 sump inp cap_cmim w=16.33u l=16.33u
xcp20 sump inp cap_cmim w=16.33u l=16.33u
xcp21 sump inp cap_cmim w=16.33u l=16.33u
xcp22 sump inp cap_cmim w=16.33u l=16.33u
xcp23 sump inp cap_cmim w=16.33u l=16.33u
xcp24 sump inp cap_cmim w=16.33u l=16.33u
xcp25 sump inp cap_cmim w=16.33u l=16.33u
xcp26 sump inp cap_cmim w=16.33u l=16.33u
xcp27 sump inp cap_cmim w=16.33u l=16.33u
xcp28 sump inp cap_cmim w=16.33u l=16.33u
xcp29 sump inp cap_cmim w=16.33u l=16.33u
xcp30 sump inp cap_cmim w=16.33u l=16.33u
xcp31 sump inp cap_cmim w=16.33u l=16.33u
xcp32 sump inp cap_cmim w=16.33u l=16.33u
xcp33 sump inp cap_cmim w=16.33u l=16.33u
xcp34 sump inp cap_cmim w=16.33u l=16.33u
xcp35 sump inp cap_cmim w=16.33u l=16.33u
xcp36 sump inp cap_cmim w=16.33u l=16.33u
xcp37 sump inp cap_cmim w=16.33u l=16.33u
xcp38 sump inp cap_cmim w=16.33u l=16.33u
xcp39 sump inp cap_cmim w=16.33u l=16.33u
xcp40 sump inp cap_cmim w=16.33u l=16.33u
xcp41 sump inp cap_cmim w=16.33u l=16.33u
xcp42 sump inp cap_cmim w=16.33u l=16.33u
xcp43 sump inp cap_cmim w=16.33u l=16.33u
xcp44 sump inp cap_cmim w=16.33u l=16.33u
xcp45 sump inp cap_cmim w=16.33u l=16.33u
xcp46 sump inp cap_cmim w=16.33u l=16.33u
xcp47 sump inp cap_cmim w=16.33u l=16.33u
xcp48 sump inp cap_cmim w=16.33u l=16.33u
xcp49 sump inp cap_cmim w=16.33u l=16.33u
xcp50 sump inp cap_cmim w=16.33u l=16.33u

xcn1 sumn inn cap_cmim w=16.33u l=16.33u
xcn2 sumn inn cap_cmim w=16.33u l=16.33u
xcn3 sumn inn cap_cmim w=16.33u l=16.33u
xcn4 sumn inn cap_cmim w=16.33u l=16.33u
xcn5 sumn inn cap_cmim w=16.33u l=16.33u
xcn6 sumn inn cap_cmim w=16.33u l=16.33u
xcn7 sumn inn cap_cmim w=16.33u l=16.33u
xcn8 sumn inn cap_cmim w=16.33u l=16.33u
xcn9 sumn inn cap_cmim w=16.33u l=16.33u
xcn10 sumn inn cap_cmim w=16.33u l=16.33u
xcn11 sumn inn cap_cmim w=16.33u l=16.33u
xcn12 sumn inn cap_cmim w=16.33u l=16.33u
xcn13 sumn inn cap_cmim w=16.33u l=16.33u
xcn14 sumn inn cap_cmim w=16.33u l=16.33u
xcn15 sumn inn cap_cmim w=16.33u l=16.33u
xcn16 sumn inn cap_cmim w=16.33u l=16.33u
xcn17 sumn inn cap_cmim w=16.33u l=16.33u
xcn18 sumn inn cap_cmim w=16.33u l=16.33u
xcn19 sumn inn cap_cmim w=16.33u l=16.33u
xcn20 sumn inn cap_cmim w=16.33u l=16.33u
xcn21 sumn inn cap_cmim w=16.33u l=16.33u
xcn22 sumn inn cap_cmim w=16.33u l=16.33u
xcn23 sumn inn cap_cmim w=16.33u l=16.33u
xcn24 sumn inn cap_cmim w=16.33u l=16.33u
xcn25 sumn inn cap_cmim w=16.33u l=16.33u
xcn26 sumn inn cap_cmim w=16.33u l=16.33u
xcn27 sumn inn cap_cmim w=16.33u l=16.33u
xcn28 sumn inn cap_cmim w=16.33u l=16.33u
xcn29 sumn inn cap_cmim w=16.33u l=16.33u
xcn30 sumn inn cap_cmim w=16.33u l=16.33u
xcn31 sumn inn cap_cmim w=16.33u l=16.33u
xcn32 sumn inn cap_cmim w=16.33u l=16.33u
xcn33 sumn inn cap_cmim w=16.33u l=16.33u
xcn34 sumn inn cap_cmim w=16.33u l=16.33u
xcn35 sumn inn cap_cmim w=16.33u l=16.33u
xcn36 sumn inn cap_cmim w=16.33u l=16.33u
xcn37 sumn inn cap_cmim w=16.33u l=16.33u
xcn38 sumn inn cap_cmim w=16.33u l=16.33u
xcn39 sumn inn cap_cmim w=16.33u l=16.33u
xcn40 sumn inn cap_cmim w=16.33u l=16.33u
xcn41 sumn inn cap_cmim w=16.33u l=16.33u
xcn42 sumn inn cap_cmim w=16.33u l=16.33u
xcn43 sumn inn cap_cmim w=16.33u l=16.33u
xcn44 sumn inn cap_cmim w=16.33u l=16.33u
xcn45 sumn inn cap_cmim w=16.33u l=16.33u
xcn46 sumn inn cap_cmim w=16.33u l=16.33u
xcn47 sumn inn cap_cmim w=16.33u l=16.33u
xcn48 sumn inn cap_cmim w=16.33u l=16.33u
xcn49 sumn inn cap_cmim w=16.33u l=16.33u
xcn50 sumn inn cap_cmim w=16.33u l=16.33u

* cf, two units per side, returned through fbp and fbn
xfp1 fbp sump cap_cmim w=16.33u l=16.33u
xfp2 fbp sump cap_cmim w=16.33u l=16.33u
xfn1 fbn sumn cap_cmim w=16.33u l=16.33u
xfn2 fbn sumn cap_cmim w=16.33u l=16.33u

* two pseudo-resistors in series across each cf halve the lower corner
xrp1 sump midp gate pseudores
xrp2 midp fbp gate pseudores
xrn1 sumn midn gate pseudores
xrn2 midn fbn gate pseudores
.ends lna
