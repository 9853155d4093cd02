First PTAT pseudo-resistor bias
===============================

The first PTAT build of prbias placed a diode-connected replica of the pseudo-resistor device (72 fingers of the
0.15/10 um PMOS) on the stage's reference level through a follower, and lifted the shared gate above it by two
subthreshold steps of unequal device widths fed from the nanoampere branch, n·UT·ln K in all. The iref sinks of
the three biases became eight 1/8 um core units in series.

It held the bandpass pseudo-resistor within 2.76 times over the corners (0.85 to 2.34 pS, its own block bench,
schematic), and the wake bench stayed within 3.33 to 6.57 mV (`signoff sim signoff/sukfe.toml wake`, schematic).
The chain's ac bench then read 36.9 dB and 6.85 Hz at ss_cold, with the bandpass output 0.25 V from vcm and the
low-noise outputs 175 mV apart at the bench's 10 ms operating point; at tt its transient op ended in nan
(simulator-nan). The gain-stage device spread 26 times over the corners, because the same offset step does not
suit its much smaller target conductance.

Cause: not found for the ss_cold operating point. A copy of the ac deck with the old bias in the low-noise stage
alone still left the bandpass output 0.20 V from vcm, so the bandpass and gain stages' slower pseudo-resistors
at ss_cold are the likelier cause, not the low-noise stage. Fix: none yet. The build is kept out of the design,
and prbias-ptat stays in signoff/pending with these figures.
