PTAT pseudo-resistor bias in the chain
======================================

The second PTAT build keeps the replica and the two-step gate offset of the first (prbias-ptat-first) and gives
the low-noise and gain stages a follower of 0.8 µm instead of 0.15 µm. Its block bench, prbias_op, holds every stage within
3.5 times over the corners (2.42 for the bandpass stage, 3.31 low-noise, 3.48 gain stage) and the bandpass corner
at 0.13 to 0.32 Hz (tt, ss_cold and ff_hot, schematic). In the chain the ac bench
(``signoff sim signoff/sukfe.toml ac``, schematic) still reads 36.07 dB and 6.91 Hz at ss_cold and
38.73 dB and 6.70 Hz at tt, with aout 223 mV from vcm at its 10 ms operating point, and meets every row at ff_hot
(45.65 dB, 0.332 Hz, 623 Hz). The low-noise corner at ff_hot is 0.047 Hz from the conductance alone and 0.086 Hz
in lna_op, against 0.04 Hz.

The first build's ss_cold figure came from the circuit and not from the way the benches reached their operating
point. Its prbias run again under the present settled.inc read 36.81 dB, 6.85 Hz and aout 366 mV at ss_cold, and
42.04 dB, 6.09 Hz and 330 mV at tt, without nan.

Cause, as far as found: at tt the low-noise outputs sit 107 mV apart at 10 ms (outp 0.612 V, outn 0.719 V) with
either low-noise bias, the 0.15 µm one of the first build or the 0.8 µm one, while the earlier follower bias leaves
them 34 mV apart. The bandpass output is then 173 mV below vcm and the gain stage doubles it. The bandpass and
gain-stage pseudo-resistors, at 1 pS and 0.17 pS, take seconds to absorb it, so the operating point of the ac bench
is not the settled chain. The source of the low-noise difference is not found. It does not follow the low-noise
bias, so the release of the low-noise gate through the slower diode branch, or the changed iref sinks, are the
next candidates. At ss_cold lna_op also reads 222 mV between the outputs. The loops bench
(``signoff sim signoff/sukfe.toml loops``, schematic) puts the bandpass output 184 mV below vcm at tt and 332 mV
below at ss_cold, where its loop gain at 10 Hz falls to 26.2 dB against the 40 dB that the budget keeps, so the
bandpass stage's own release is the other candidate.

Three findings from single-bias sweeps at the three corners (schematic, not kept):

- The spread grows with k. A third step made it worse (3.95 at k = 8 a step), and with the diodes at the same
  length as the followers, in 5 µm fingers, two steps of k = 25 spread 4.0 and larger k 5.7 to 27, because the
  total shift is not PTAT (8.3 UT at ss_cold, 7.0 UT at ff_hot). A diode of one finger wider than about 25 µm
  gave a larger Vsg than a narrower one and its step collapsed.
- Closing each diode through a level-shifting PMOS, so that it stays above 4 UT at ff_hot, did not help
  (5.9 times at k = 25).
- The current at the driven end of a pseudo-resistor includes the gate tunnelling of its near device, about
  0.32 pS at ff_hot whatever the gate level, while the conductance that reaches the held end falls to 0.05 to
  0.09 pS. The first build's bench read the driven end, so its low-noise and gain-stage figures at ff_hot were
  this floor.

Fix: none yet for the chain. The bias is kept out of the design, and prbias-ptat stays in signoff/pending with
these figures.
