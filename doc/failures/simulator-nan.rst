NaN in the transient solution
=============================

Several runs stop with "Timestep too small" or "Transient op failed", and with ngdebug every node reads NaN. It has been seen

- at a strobe edge of the wake and detection benches (strobe-timestep.rst),
- at the fifth clk32k rising edge (157.6 us) of the detection bench at ss_cold,
- in the transient op of the small-signal benches: with 50 us steps at tt, with 1 us steps at ss_cold, and in about one mismatch sample in 30 of the cmrr bench at tt.

What was run, on copies of the failing decks with the signoff models:

- The ss_cold detection deck stopped at the same 157.59 us every time, with the default itl4 and with itl4=100, so the failure is deterministic for a given deck and more Newton iterations do not clear it; the NaN, once in the solution, stays.
- The same deck passed 1 ms with trapezoidal integration, with reltol=1e-3, with gmin=1e-15, with pivtol=1e-25 and with pivrel=0.1; it failed with trtol=7 and with KLU (whose operating point failed instead).
- The ss_cold ac deck passed its transient op with 2 us steps and failed with 0.5 us and 1 us, with gear, with pivrel=0.1 and with Newton, gmin and source stepping first.
- For one cmrr sample, changing the step, the ramp or the flags moved the failure to another sample; a plain transient of the failing sample from the same supply ramp ran clean.
- Removing the comparator, the ladder, or the header from a failing case did not give a consistent answer: some cuts passed, some failed at another time point.

So the failure depends on the step history in a chaotic way and on no single change to the circuit found so far; its source (a device model evaluated at a Newton overshoot, most likely, since the kit's PSP and r3_cmc models carry no voltage limiting) is not known. Each bench therefore keeps settings under which its corners were seen to pass where such settings were found (not for the cmrr samples), the runs are repeatable because ngspice is deterministic for one deck on one machine, and a new failure after any change to a deck is to be met the same way and added here. This is a workaround, not a fix, and stays on the pending list as simulator-nan.

Settings that stand, each seen to pass where named, by `signoff sim` runs of one bench at one corner on the schematic: the strobe and enable edges as PWL sources with ns breakpoints (all transient benches); pivrel=0.1 in the detection bench (tt, ss_cold and ff_hot ran the full 0.6 s); in the ac bench a transient-op step of 1 us at tt and ff_hot and 2 us at ss_cold, picked in the deck from the supply level (each of 1, 1.5, 2, 3 and 5 us failed at one corner or another); in the noise bench, since the low-noise stage took its feedback and common-mode ports, 2 us at tt and 1 us at ss_cold and ff_hot, also picked from the supply level (0.5, 1, 1.5 and 3 us failed at tt, 2 and 3 us at ss_cold, 2 us at ff_hot); in the cmrr bench 1 us steps, under which 2 of 30 samples at tt, 28 of 30 at ss_cold and 1 of 30 at ff_hot still end in NaN and give no figure (2 us steps lost 19, 17 and 26); this stands in the pending row cmrr.

The loop benches met it again once they instantiated the low-noise stage itself. The chain loop bench passes its transient op with 50 us steps at tt and ff_hot, but at ss_cold it failed with 10, 20, 30, 50 and 200 us. With 100 us the operating point passed in one run, whose bandpass margin then had no 0 dB crossing, and failed in the next, so ss_cold has no figure from it yet. The low-noise circuit alone, and the bandpass and gain circuits together, passed at ss_cold with 20 us. The stage's own loop bench (benches/lna_loop.sp) passes with 5 us and 2 us steps at all three corners and failed with 20 us at ss_cold and 50 us at tt, so it keeps 5 us. The block loop bench keeps 5 us for its first circuit and 2 us after its reset, under which it passed at tt.
