Drift of the chain with the drawn low-noise stage
=================================================

With the drawn stage in every chain configuration, the CI run of commit 1748e00 (fresh clone, exit 2) lost
detect_typical (1 error at tt) and detect (2 errors at ss_cold). aout drifts over the 0.6 s record: its median over
40 ms windows falls to 120 mV below vcm by 0.5 s at tt, so the second R-wave stays under the threshold, and rises to
93 mV above vcm at ss_cold, so qrs stays high from 0.33 s. The wake row, which ends at 50 ms, was met.

Cause, as far as it is found: a copy of the wake deck with the ECG record and no strobes after 50 ms, run to 0.3 s
at tt, shows the low-noise outputs moving apart at about 13 mV/s with the drawn stage and not with its schematic, a
differential current of about 10 fA at the summing nodes. Copies of the named extraction of the layout of commit
d0740ba, each with one change, were run in that deck (`signoff sim` at tt with lna listed as a drawn cell):

================================================================ ==========================================
Change to the extracted netlist                                  output difference at 0.1, 0.2, 0.3 s (mV)
================================================================ ==========================================
none                                                             −2.2, −3.5, −3.5
schematic fingers, junction areas and pre_layout                 −2.1, −3.4, −3.3
dummy plates tied to vss                                         −2.2, −3.5, −3.4
no capacitors to the pseudo-resistor nodes and gate              −1.5, −2.0, −1.1
no capacitor between sump and sumn                               −1.7, −2.2, −1.4
no capacitors from the summing nodes to fbp, fbn, outp, outn     −1.0, −0.9, +0.5
no capacitors from the summing nodes but to inputs and supplies   −0.4, +0.3, +2.5
schematic of the stage, for comparison                           −1.1, −1.1, +0.3
================================================================ ==========================================

The eight capacitors to the output and feedback ports held a 1.76 fF side difference. Each Cf unit of the n side
lay in the centre column next to a Cin unit of its own side, while those of the p side lay next to each other, so
fbn met sumn's top plates along two edges that fbp never met on sump.

First attempt: the two halves' effective feedback capacitance differed by about 2 fF, 0.25 % of Cf, so that
difference was taken out. Copies of the drift deck run to 0.3 s at tt on the layout of commit 865845a (`signoff sim`
with lna listed as a drawn cell, extracted netlist named as in the chain) separate the two ways it can act. The net
difference is each summing node's capacitance to its own feedback port less that to the other port, and the common
difference is its capacitance to both ports.

======================================================== ========== ========== =====================================
Netlist                                                  net (fF)   common     output difference at 0.1, 0.2, 0.3 s
======================================================== ========== ========== =====================================
schematic of the stage                                   0          0          −1.1, −1.1, +0.3 mV
extraction of the layout of 865845a                      −1.96      −1.57      −4.3, −7.5, −9.4 mV
the same, sumn to fbn set to sump to fbp                 −0.20      +0.20      −1.6, −1.7, −0.5 mV
centre column rearranged, lines to row 7                 +0.11      +2.45      −0.8, 0.0, +2.1 mV
======================================================== ========== ========== =====================================

The same deck with abstol 1e-15 and vntol 1e-9 read −5.9 mV at 0.3 s on the layout of 865845a and +0.27 mV on the
schematic, so a part of the drawn figure is numerical, but most of it is not. The centre column now holds, from the
bottom, Cin n, Cf p, Cf n, Cin p, Cin p, Cf n, Cf p and Cin n. Each Cf unit then has a Cf unit and a Cin unit of the
other side beside it, and both sides keep one centroid. The Cin units of the column join whichever half row carries
their side, the feedback lines run at equal distances on either side of the column's axis, and both pairs of lines
run the column's full height, so they pass over the same units. `make wiring` reads a net difference of +0.05 fF and
a common difference of +0.09 fF.

Result: the attempt did not hold. An intermediate version of the column, its lines stopping at the middle of the top
row, read 0 detection errors at tt and 2 at ss_cold. The final one reads +7.4 mV of output difference and +59 mV at
aout from 0.4 to 0.5 s at tt in the drift bench (`signoff sim benches/blocks/drift.toml drift --corner tt`, extracted
layout), where the intermediate one stayed within 2 mV up to 0.3 s, and the detection bench reads 2 errors at
ss_cold.

Cause, as now understood: the stage turns any femtoampere difference between its summing nodes into a ramp of its
outputs, because the pseudo-resistors carry too little at the level where the summing nodes sit. The drift bench
to 0.5 s at ss_cold reads, as the output difference from 0.4 to 0.5 s, −0.02 mV on the schematic, +47.5 to
+60.5 mV on three mismatch samples of the schematic, +14.2 mV on the drawn stage, and +11.4 and −10.1 mV on two
copies of the drawn stage with the pseudo-resistor nodes' wiring of one side mirrored onto the other. Both mirrored
copies leave no difference on those nodes and still land on opposite sides, so no single asymmetry of the drawing
is the cause. The schematic's nominal figures hold only because it is exactly symmetric. The cause belongs to
``lna-mismatch``, and the chain configurations keep the schematic of the stage until it is mended there.
