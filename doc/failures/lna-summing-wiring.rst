Summing-node wiring of the drawn low-noise stage
================================================

The first layout of the low-noise stage passed drc and lvs, but its extraction (`signoff extract signoff/lna.toml
lna`) gave sump 99.9 fF to vss and 35.8 fF to vdda, and sumn 174.7 fF to vss, 44.8 fF more to fixed nets in all.
The cmrr bench with that stage in the chain read 58.15 to 64.80 dB over 30 samples at tt, 12 of them under 60 dB,
against 66.96 dB least on the schematic (`signoff sim signoff/sukfe.toml cmrr --corner tt --samples 30` with lna
listed as a drawn cell, commit 9315c49).

Cause: the summing nodes follow the input common mode, so a difference in their capacitance to a net that does not
follow it draws a differential charge through Cf. 40 fF against the 0.8 pF of Cf is about −54 dB referred to the
input. The two spines were on different metals (sump on TopMetal1, sumn on TopMetal2) and their channel tracks sat
beside different supplies.

Fix: the two nodes are drawn as a mirrored pair, in the half rows of the capacitor array, in two TopMetal1 spines of
one length and in two side-by-side channel tracks between vdda shields. `make wiring` (layout/wiring.py) checks
the extraction and fails on more than 3 fF of difference. It reads 0.39 fF to fixed nets and at most 1.76 fF on a
mirrored pair, and the same cmrr command reads at least 66.92, 62.85 and 62.11 dB at tt, ss_cold and ff_hot
(commit 87872fc).
