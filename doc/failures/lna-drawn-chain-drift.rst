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

The eight capacitors to the output and feedback ports hold a 1.76 fF side difference that the Cf units' places in
the centre column of the array leave. A copy with only that difference taken out was not run.

Fix: not made. The chain configurations keep the schematic of the stage, and the drift stands in signoff/pending
(``lna-layout``).
