Bandpass stage drift at ff_hot
==============================

The wake deck followed to 4 s at ff_hot, with the strobe stopped after 50 ms and a 100 µs maximum step
(benches/blocks/wake_long.sp), read aout 21.15 mV below vcm at 4 s. The bandpass output rose by 13.8 mV over the
same time while the low-noise outputs stayed 7 µV apart, so the bandpass stage moved and the gain stage passed its
drift on to aout, inverted.

Cause
-----

Both inputs of the bandpass OTA are NMOS with their drains at 1.238 V at ff_hot, 0.58 V above their gates. Each
input device then leaks about 0.48 pA out of its gate into its floating input, nearly all of it gate-drain
tunnelling, and both inputs rise together from vcm to a dc level 125 mV above it within about 2 s. There each
pseudo-resistor carries about 0.2 pA. In that state its current follows the floating node steeply and its far
end (out on the inverting side, vcm on the other) only weakly, so the output has to move many times further than
any difference between the two inputs to balance it.

At ff_hot the OTA supplied such a difference. The wide, short mirror load (4/1 µm) ran at a source-drain voltage
of 83 mV, under 4 UT at 70 °C, so the first stage had little gain and the OTA carried 0.87 mV of systematic
input offset (42 µV at tt), and the two drains sat up to 0.9 mV apart, so the two gate currents differed by
3.7 fA. In a scratch copy of the block bench (not kept), an ideal 0.87 mV source in series with the non-inverting
input lowered the 4 s drift of the bandpass output from 18.1 to 10.4 mV, and the same source reversed raised it to
32.5 mV.

Fix
---

The mirror load is 0.3/10 µm, which keeps it saturated at every corner (0.23 V at ff_hot), and the second-stage
PMOS is 16 fingers of the same 0.3/10 µm, so its gate sits on the diode's drain as the current ratio intends. The
drains now sit at 1.088 V at ff_hot, so each input leaks 0.20 pA, the systematic offset is under 0.11 mV at every
corner and the two gate currents agree within 1.8 fA. The floating inputs still rise at ff_hot, to a dc level of
101 mV, but they rise together and the bandpass output stays within 2 mV.

Figures
-------

All figures are from the schematic. The block benches are in benches/blocks/miller.toml (`signoff sim
benches/blocks/miller.toml BENCH --corner tt,ss_cold,ff_hot`). In miller_drift the stages are released 2 ms after
power-up, and its times count from that release. miller_leak holds each OTA as a follower with its non-inverting
input driven from a source against vcm and returned to vcm by the stage's pseudo-resistors. The chain figures come
from `signoff sim benches/blocks/wake_long.toml wake_long --corner ff_hot`, `signoff sim signoff/sukfe.toml wake
--corner tt,ss_cold,ff_hot`, `signoff sim signoff/sukfe.toml detect --corner tt` and `signoff sim
signoff/sukfe.toml ac --corner tt,ss_cold,ff_hot`, run again for loops.

=======================================================  =======  =========  =====
Figure                                                   Corner   Before     After
=======================================================  =======  =========  =====
aout from vcm at 0.5 s (wake_long, mV)                   ff_hot   −1.58      +0.25
aout from vcm at 1 s (wake_long, mV)                     ff_hot   −3.90      +0.19
aout from vcm at 2 s (wake_long, mV)                     ff_hot   −9.23      +0.24
aout from vcm at 4 s (wake_long, mV)                     ff_hot   −21.15     +0.99
largest aout excursion, 4 ms to 4 s (wake_long, mV)      ff_hot   21.17      6.46
wake (mV)                                                ff_hot   6.75 (CI)  6.45
wake (mV)                                                tt       4.56 (CI)  4.49
wake (mV)                                                ss_cold  3.17 (CI)  3.13
detect errors, latency (ms)                              tt       0, 7.66    0, 7.66
bandpass output at 4 s (miller_drift, mV)                ff_hot   +18.13     −1.51
bandpass output at 4 s (miller_drift, mV)                tt       −2.24      −1.29
bandpass output at 4 s (miller_drift, mV)                ss_cold  −3.12      −4.50
gate current per input at vcm (miller_leak, fA)          ff_hot   480        200
systematic input offset at vcm (miller_leak, µV)         ff_hot   880        −58
floating input dc level above vcm (miller_leak, mV)      ff_hot   125        101
floating input dc level above vcm (miller_leak, mV)      tt       240        183
floating input dc level above vcm (miller_leak, mV)      ss_cold  119        68
follower within 1 mV up to, above vcm (miller_leak, mV)  ss_cold  487        361
bandpass loop gain at 10 Hz (loops, dB)                  ff_hot   34.4       37.6
pm_bpf (loops, deg)                                      ss_cold  94.4       94.3
gain (ac, dB), worst                                     ff_hot   45.61      45.71
band_low (ac, Hz), worst                                 ff_hot   0.067      0.065
band_high (ac, Hz), worst                                ss_cold  186.6      186.4
=======================================================  =======  =========  =====

The wake and detect figures before the fix are from the CI run of 4c5629e, and the rest are from runs made for this
note. The miller_leak levels at tt and ss_cold fall on the 2 mV steps of its sweep. pm_lna, pm_lna_cm and pm_pga
moved by less than 0.5 degree.

The second stage now needs a larger gate swing when the boost ends, so the bandpass output steps by 75 to 81 mV
(51 to 57 mV before) in bpf_gap. It has settled by the release 1 ms later (within 0.11 mV), and 1 ms after the
release it is within 0.74 mV at every corner (0.27 mV before).

Open
----

The gain stage's OTA has the same wide, short load and 0.54 mV of offset at ff_hot. On its own in miller_drift its
output drifts by 9.2 mV in 4 s at ff_hot, while in the chain aout reads +0.25 to +0.99 mV at 0.5 to 4 s after
the fix. With mismatch (`signoff sim benches/blocks/miller.toml miller_drift --corner ff_hot --samples 3`) the
bandpass output reads +19.7, −5.9 and +23.9 mV at 4 s (+50.9, −28.8 and +42.6 before), and the gain stage on its
own +47.8, +65.6 and +90.0 mV, so the pseudo-resistors still turn random input offset into output drift at ff_hot.
The chain's 4 s wake deck was not run with mismatch, nor at tt or ss_cold, and nothing was run at the crossing
corners.
