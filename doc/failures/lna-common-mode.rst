Low-noise output common mode away from the gate-current balance
===============================================================

The first build held the low-noise output common mode at vref, one input-pair Vsg plus a triode drop below
vdda: 0.48 V at ss_cold, 0.66 V at tt and 0.86 V at ff_hot. The summing nodes do not follow it. The 80/1 µm input
pair exchanges 5 to 56 pA of gate current with its source, drain and channel, and each summing node settles where
that current balances, at 0.66, 0.54 and 0.37 V for one device with its drain at the folding level (single-device
sweeps at each corner). At ff_hot the stage's own operating point (benches/blocks/lna_op.sp, schematic) had the
summing nodes at 0.41 V and the outputs at 0.87 V, so the pseudo-resistors carried the whole net gate current,
0.32 pA per side, their incremental resistance fell, and the stage's lower corner rose to 1.19 Hz. After a release
at 0.87 V the summing nodes fell by 0.24 V in 50 ms (benches/blocks/lna_tran.sp), and the chain wake bench read
105 mV at ff_hot.

Cause: the output common mode was referred to vdda while the balance level falls with temperature and the fast
corner, so the two were 0.47 V apart at ff_hot.

Fix: after the release vref is cms, the summing nodes' common mode read from a replica of one input device hung
from the tail, so the outputs follow the summing nodes and the pseudo-resistors carry no common-mode current
wherever the balance lies. While fast-settle is high vref is a settling level from a PMOS over an NMOS diode, which
falls from ss_cold to ff_hot as the balance level does, so the release leaves the summing nodes within about
55 mV of their balance. The replica's drain is held near the folding level by a follower, because a
diode-connected replica of the 0.5 µm device read 20 to 30 mV away from the pair at ff_hot.
