CMRR at ff_hot
==============

The cmrr bench run outside CI at ff_hot with 30 mismatch samples (`signoff sim signoff/sukfe.toml cmrr --corner
ff_hot --samples 30`, schematic) read 57.70 dB in sample 11 against 60 dB, and at least 60 dB in the other 29.
The low-noise stage turned the 50 Hz common mode into a differential output at −30.5 dB there, while its tail
followed the summing nodes at −0.2 dB.

Cause: the replica's sink stack sat at the edge of saturation, so the common mode moved current between the replica
and the input pair. A copy of the cmrr deck that read the pair's gate and drain currents, the replica's drain
current, the trimmed sinks' currents and the pseudo-resistor currents at 50 Hz was run on the build of commit
16dea69 (`signoff sim` of that copy at ff_hot, nominal and with 30 samples, schematic, 0 V sources in series with
each device that was read). The gate currents explained only −62 dB of the differential output and the
pseudo-resistors far less. The replica's drain current moved by 33 nA per volt of input common mode (46 nA/V in
sample 11), and the pair's drains by 25 nA/V each, which the common-mode loop's trimmed sinks had to take up. The
mismatch of the pair and of the trimmed sinks turned that into 0.9 and 0.6 nA/V of differential current, which the
stage's loop makes into the −30.5 dB output. The replica's drain rd is held one follower Vsg below cms, and with the
6/0.5 µm follower it sat at 0.166 V at ff_hot against 0.132 V of saturation voltage of the top device of its
three-high sink stack. The stack's conductance in that region let rd, which follows cms, pull current through the
replica.

Fix: the follower is 24/0.5 µm, which lowers its Vsg by about 50 mV, so rd sits at 0.217 V at ff_hot, level with
the folding node (0.215 V). The replica's drain current then moves by 12.6 nA/V and the pair's by 8.2 nA/V
(nominal, same deck). A 48/0.5 µm follower read 62.30 dB least at ff_hot against 62.18 dB for 24/0.5 µm with the
same copy, so the width stops at 24 µm. The cmrr bench with 30 samples then reads at least 67.15 dB at tt, 62.91 dB
at ss_cold and 62.27 dB at ff_hot (sample 11), all 90 samples met. The remaining conversion comes from the 12.6
nA/V of the replica and the 3.8 nA/V of the tail source, both through the same trimmed sinks.
