CMRR at ss_cold
===============

The cmrr bench run outside CI at ss_cold with 30 mismatch samples (`signoff sim signoff/sukfe.toml cmrr --corner
ss_cold --samples 30`, schematic, with the bench's earlier 10 ms transient op) gave a figure for 2 samples only.
The other 28 ended their transient op in nan with the 1 us step (simulator-nan). The two that ran read 45.4 and
56.6 dB against 60, with a common-mode gain at 50 Hz of +0.1 and -11.2 dB while the differential gain stayed at
45.4 to 45.6 dB. At ff_hot 29 of 30 samples read at least 69.26 dB, and at tt the CI run read at least 66.27 dB.

Once the small-signal benches started their transient op consistently and the comparator powered up reset
(doc/failures/simulator-nan.rst), the same command with the bench's present 5 ms transient op gave a figure for
all 30 samples at ss_cold. 27 of them are below 60 dB, the least 37.77 dB (sample 22), with a common-mode gain at
50 Hz of up to +7.7 dB while the differential gain stays at 45.3 to 45.6 dB. At ff_hot all 30 read at least
69.05 dB, and at tt the CI run of 438bb77 read at least 66.32 dB. A sample number does not name the same circuit from one build to
the next: adding the vdda clamp, which is off in this bench, moved single samples by up to 24 dB at tt as well as
at ss_cold, because each device added to the netlist shifts the mismatch draws of every device after it.

Cause: not found. At ss_cold the low-noise stage's tail sits 27 mV from vdda (doc/crossings.rst), so its pair
has little headroom for a common-mode swing, which would let common mode turn into differential signal through
mismatch, but this has not been shown. Fix: none yet; listed as cmrr-ss-cold in signoff/pending.
