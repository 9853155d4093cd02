Operating point of the small-signal benches
===========================================

The ac, noise and cmrr benches (`signoff sim` runs, schematic) first ran on the plain .op of the chain. It fails at every corner: the pseudo-resistor nodes are held only by devices that are far off, and Newton, gmin stepping and source stepping all stop. ngspice then falls back to a 10 us transient op, which leaves the chain railed, and the ac bench read -54 dB of gain without an error.

Further faults came up on the way to a usable operating point, each found with a copy of the tt deck run by hand:

- A transient op with 50 us steps, the value that serves the loop bench, ends in NaN on every node within 30 us at tt; a plain transient from the same state does the same with 5 to 50 us steps and runs clean with 1 us steps. This is the NaN of the strobe-edge failure again, in a long step taken while the chain is still moving.
- The low-noise stage released at time zero rails: the 300 mV electrode offset reaches its input as a step before any fast-settle has acted. Releasing each stage from its own fast-settle decay, the low-noise stage first, keeps every node in range.
- With `optran 1 1 1 ...` (Newton, gmin and source stepping tried first) only the first analysis after it is valid. Every later .op or .ac in the same deck took an operating point with all nodes at zero, without a message, and read about -114 dB. With `optran 0 0 0 ...` (straight to the transient op) each analysis repeats the transient op. A change made with `alter` to a dc value is not seen by the transient op, so the 40 dB gain cannot be taken by altering the gain source in the same deck.
- Even so, about one mismatch sample in 30 ends its transient op in NaN, and which one changes with the flags, the step and the ramp: sample 6 of the tt cmrr runs failed with `0 0 0` and passed with `1 1 1`, sample 21 the other way round, and halving the step made sample 21 fail again. A plain transient of the same sample from the same ramp runs clean. The NaN is chaotic in the step history, as at the strobe edges.

Fix: each deck runs a single analysis. The cmrr bench takes both gains from one sweep: an ideal series-LC trap in the bench silences the differential drive at exactly 50 Hz, where the common-mode gain is read, and another silences the common mode at 49 Hz, where the differential gain is read (the residue of the silenced drive is 260 dB down). settled.inc releases the low-noise stage and the Miller stages from two RC decays during a transient op of 10 ms with 1 us steps after a 100 us supply ramp, `optran 0 0 0 1u 10m 100u`, and each bench prints the aout offset of the operating point that its sweep used, so an operating point at zero shows as -600 mV. At tt the ac bench reads 45.83 dB, 0.41 Hz and 359 Hz on the schematic with a 6 mV operating-point offset (`signoff sim signoff/sukfe.toml ac --corner tt`, before the gain-stage capacitor change).

Release before the bias had settled
-----------------------------------

With the pair of 6/0.5 µm on cms, the cmrr bench at ss_cold with 30 samples read 33.8 dB in sample 4 with only
26.2 dB of differential gain. A copy of the deck run as a plain transient showed the cause: the RC decays released
the low-noise stage after about 0.4 ms, before its bias and common-mode loop had settled, and while the decay
passed slowly through the switch thresholds, vref had already moved to cms while the pseudo-resistors still
conducted. Output common mode and summing nodes then chased each other upward by about 180 mV in 0.5 ms, until the
tail starved 46 mV from vdda. At tt the same early release left the summing nodes 145 mV above the settling level and
the low-noise outputs 35 mV apart in the ac bench.

Fix: settled.inc releases the low-noise stage after 1.5 ms and the Miller stages after 2.5 ms, through RC decays
turned into edges of about 0.3 ms by a noiseless behavioural source, and ac and noise linearise 12 ms after the
start, cmrr 7 ms. The 30 ss_cold samples of cmrr then linearise with the summing nodes at 0.551 to 0.617 V and
198 to 265 mV of tail. A kit buffer in place of the behavioural source
ended 15 of 30 ss_cold cmrr runs, and a 40 us edge 10 of 30 at tt, with a timestep too small in the transient op
(simulator-nan); with the 0.3 ms edge all 30 samples ran at tt, ss_cold and ff_hot (`signoff sim signoff/sukfe.toml
cmrr --corner C --samples 30` and copies of it, schematic).
