Low-noise folding level and output resistance at ff_hot
=======================================================

With the 4/0.5 µm pair at 50 nA, a folding level of 0.15 V lowered the pair's balance level by about 30 mV, but
the stage gain at 10 Hz fell to 27.44 dB at ff_hot against 27.96 dB for an ideal ratio of 25
(`signoff sim benches/blocks/lna.toml lna_op --corner ff_hot`, schematic). The operating point showed the 1u/1u
NMOS cascode with a gds of 122 nS and the top device of the fixed-sink stack at 123 nS, both near the edge of
saturation at 70 °C, so the output resistance was a few hundred megaohms.

Cause: in weak inversion a sink needs several UT of drain voltage, and at 70 °C 0.15 V leaves under two UT of
margin. The short cascode added little.

Fix: the triode stack of the cascode replica is four devices again, which holds the folding level near 0.19 V,
the NMOS cascodes and their replica are 2 µm long, and the trimmed sinks and the cmo diode are 2u/8u. The gain at
10 Hz is then 27.67 dB at ff_hot and 27.77 dB at tt. The higher folding level raises the balance level by about
20 mV, which the settling level and the headroom at ss_cold absorb.

At 50 nA per folding branch the trimmed sinks of 4u/4u leak about 16 nA at ff_hot with zero gate voltage, and the
common-mode loop had railed with the outputs 38 mV below vref. The top sources are now built from the same 1u/4u
unit as the ib diode, so the mirror ratio holds at ff_hot, and the trimmed sinks carry 50 nA nominal, well above
their leakage.
