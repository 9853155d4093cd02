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

Cause: the low-noise stage turns common mode into a differential signal, because its tail current source sits at
the edge of saturation at ss_cold. A copy of the cmrr deck that also reads the inner nodes at 50 Hz was run on the
build of commit 920a9b1 (`signoff sim` of that copy at ss_cold with 30 samples, schematic, 5 ms transient op). At
its operating point the summing nodes sit at 0.66 to 0.70 V and the tail 57 to 101 mV below vdda, about four
thermal voltages at 0 °C, where a weak-inversion source has lost most of its output resistance. The tail then
follows the summing nodes' common mode by only -0.4 to -2.8 dB, so a 50 Hz common mode moves the pair's current,
and the pair's and folding sinks' mismatch turns that into a differential output. The differential output of the
low-noise stage per unit of input common mode reads -57 to -10 dB over the samples (-10.1 dB in sample 22), and
the chain's gain of 8 after the stage accounts for the common-mode gain at aout (+7.7 dB in sample 22). The
outputs' common mode itself follows the input common mode at -17 to -1.4 dB, but the bandpass stage rejects that
well: the sample with the least conversion in the low-noise stage reads 84.4 dB.

Fix: the input pair is 6/0.5 µm with its wells on cms, which lowers its Vsg and with it the summing nodes' balance
level, so the tail keeps more than 100 mV at every corner (doc/notes/lna.rst). The small-signal benches also
release the low-noise stage only once its bias has settled (doc/failures/small-signal-op.rst). The same command
then reads at least 62.79 dB in all 30 samples at ss_cold, with the tail 198 to 265 mV from vdda at the operating
point, at least 66.96 dB at tt and, at ff_hot, 57.70 dB in sample 11 and at least 60 dB in the other 29. The ff_hot
sample had a cause of its own (doc/failures/cmrr-ff-hot.rst).
