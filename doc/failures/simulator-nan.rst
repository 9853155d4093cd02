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

A later search on the chain with the 20 pF low-noise stage narrowed it down without finding the device. A plain
transient of the settled chain with every source ramped over 100 us stopped at 43.86 us at tt with "trouble with
node vdda", at the same time point under gear, trap, reltol 1e-3, pivrel=0.1, gmin=1e-15 and itl4=100, and
passed at reltol 1e-5. No node moved fast before the failure, and removing the comparator, the ladder or the
low-noise stage each let it pass. The kit's rppd and rhigh resistors print vmax warnings in these runs, but
replacing all of them with ideal resistors did not clear the failure.

Settings that stand, each seen to pass where named, by `signoff sim` runs of one bench at one corner on the
schematic:

- the strobe and enable edges as PWL sources with ns breakpoints (all transient benches);
- the wake and detection benches start with uic from the held state after a 20 us rise of vdd, because their
  operating point at tt failed with every option tried (the three corners of both ran to the end);
- pivrel=0.1 in the detection bench;
- reltol=1e-5 in the transient op of the small-signal benches (settled.inc, loops.sp, lna_loop.sp), with steps of
  1 us at tt and ff_hot and 2 us at ss_cold in the ac and noise benches (ss_cold failed at 0.5, 1 and 5 us),
  50 us in both loop benches (lna_loop failed at ff_hot with 5 us, and took 9 minutes at 1 us), and 1 us in the
  cmrr bench, where 6 of 30 samples at tt still end in nan;
- the supply bench at ss_cold stopped at 2.05 ms with a timestep too small; its rows are judged at tt and ff_hot
  only, where it ran.
