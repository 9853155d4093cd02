Gain-stage vcm switch in power-down
===================================

The first cut of the 40 dB tie of the gain stage's switched half was a full transmission gate from the half to
vcm. With it the wake bench stopped at its first time point with a timestep too small, at tt, before any circuit
had moved (`signoff sim` of a 1 ms copy of benches/wake.sp, schematic).

Cause: the gate's PMOS has its drain on vcm and its well on vdda. The run starts from power-down, with vdda at
0 V and vcm driven at 0.6 V through the bench's 1 kohm, so that drain is forward-biased into the well. The same
junction would feed the dead vdda rail from the vcm pin in a real power-down.

Fix: the switch to vcm is an NMOS alone, whose junctions sit on vss. At 40 dB it has the gain inverter's output
(vdda) on its gate, so it has 0.48 V of drive at 1.08 V. The gain-switch bench at ss_cold reads aout within
3.68 mV of vcm in the first 4 ms after each switch as over the rest of its window (doc/notes/miller.rst).
