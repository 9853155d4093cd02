NaN in the transient solution
=============================

Some runs stop with "Timestep too small" or "Transient op failed", and every node then reads NaN. It has been
seen at strobe and clock edges of the wake and detection benches, at the enable of the bias at ss_cold, in the
transient op of the small-signal benches, and in 6 of the 30 cmrr samples at tt until the supply rise described
under "The transient op of the small-signal benches" below.

Cause
-----

The kit's MOS model is PSP 103 compiled for ngspice's OSDI interface, and it carries no voltage limiting. The
built-in SPICE models clip the change of each junction and gate voltage from one Newton iteration to the next;
this one does not, so a Newton step taken from a poor starting point, or across an edge with too long a time
step, can put nodes hundreds of volts away. PSP evaluated there takes the logarithm of a negative number and
returns NaN. ngspice rejects the step and retries with a shorter one, but it starts the retry from the failed
iterate, so once a NaN is in the solution every retry returns NaN until the step falls below its minimum. A run
that swings wide without hitting the NaN recovers, which is why the failure looks chaotic: it depends on where
the iterates land, not on the circuit's behaviour.

Evidence
--------

tools/osdi_trace.c is preloaded into ngspice and checks every OSDI evaluation. It reports each Newton pass whose
terminal voltages leave a bound (3 V by default), with the device and terminal that carried the largest value,
and with TRACE_TRAP set it stops the program at the first invalid floating-point operation so that gdb shows the
model function. Runs of copies of the signoff decks, schematic:

- cmrr, tt, mismatch sample 6 (the smallest deck found that fails; a copy of the signoff deck of that sample):
  in the first solve of the transient op the iterates reach 67 V in the low-noise OTA, then 500 V, 1.4e4 V and
  5.2e8 V in the bandpass OTA, and the next pass is NaN. The trap stops in the PSP model's eval function, in
  log() of -45.6, for a DAC selector device whose bulk (vdda) stood at 1282 V in that iterate. No later pass of
  the run is free of NaN (35,439 passes).
- cmrr, tt, sample 1, which passes: the same first solve swings to tens of volts in 68 passes, hits no NaN and
  recovers. The trap stops in the same log() with -52.4, so the invalid operation happens there too, but the
  tracer finds no NaN in any pass of the solution.
- The trace is the same with the comparator's .ic lines removed, and with them written as .nodeset. With
  `optran 1 0 0`, `1 0 1` and `1 1 1` (the first Newton solve skipped, source and gmin stepping added) the
  first wide iterates move to other nodes and the run still ends in NaN.
- Detection deck at ss_cold with reltol=1e-3 in place of 1e-4: at each clk32k edge the internal nodes of the aon
  flip-flops (kit cells) swing to 38 V in the first iterations and recover; at 191.3 us, the clock edge that
  enables the bias, the low-noise common-mode control and OTA reach 312 V, 5e4 V and 3.5e8 V, then NaN, and
  the run stops with "timestep too small".

Neither the model nor the simulator can be changed in the project, so the cause stays open as simulator-nan in
signoff/pending, with the smallest failing deck named there.

The transient op of the small-signal benches
--------------------------------------------

The ac, noise and cmrr benches reach their operating point by a transient op (``optran``), because Newton alone
fails on the pseudo-resistor nodes. Traces of the cmrr deck at tt, mismatch sample 10 (a copy of the signoff deck,
schematic), with tools/osdi_trace.c and TRACE_LIMIT=0:

- With the bench's 100 us ramp (the last optran argument), the four passes of the solve with every source at zero
  stay at 0 V. The fifth pass, the first of the transient, already holds the full 1.2 V of a dc source on a DAC
  gate while the other nodes are at zero; the sixth puts 67 V on the low-noise OTA's cascode node topn, and the
  iterates reach 1e5 V by pass 23 and NaN after that. Sample 1, which passes, swings the same way in its first
  passes and recovers.
- With no ramp argument the third pass puts 64.6 V on the same node and the run ends in NaN as well.

So the first Newton solve of the transient op meets the full supply with the circuit at zero, whatever the ramp
argument, and a far-off iterate there has no voltage limiting to stop it. The decks now raise the supply, vcm and
the electrode offset themselves: each is an ideal controlled source that follows one node charged from 1 V through
a noiseless 20 kohm resistor into 1 nF (benches/rise.inc, included by settled.inc, loops.sp and lna_loop.sp), so at the
first step every node, the supplies included, starts at zero, and the transient integrates the 20 us rise. No
Newton pass of the same sample 10 then leaves +-1.5 V. The analyses see ideal supplies as before, and the
rise adds no noise source.

Runs with the rise (``signoff sim``, schematic):

- cmrr at tt, 30 samples: all 30 give a figure, the least 66.10 dB (sample 30, 66.27 dB before); of the 24
  that ran before, 21 moved by under 0.31 dB and samples 18 and 13, at 92.6 and 94.2 dB, by 1.5 and 1.8 dB.
- ac and noise at tt, ss_cold and ff_hot, all with one 1 us step in place of 2 us at ss_cold: gain 45.61 to
  45.81 dB, band_low 0.0667 Hz at most, band_high 186.6 to 627.7 Hz, noise 62.38 to 66.75 uVrms, the figures of
  the CI run of e00c41e within 0.2 uVrms.
- loops at tt, ss_cold, ff_hot and at the crossings ss_cold_bcs (where it had ended in NaN), ff_hot_1v08 and
  ff_hot_wcs: every phase margin from 88.5 deg; lna_loop at the three corners: pm_lna_cm 89.16 deg at least.

The comparator's starting values were the next cause. An idle StrongARM latch with its set-reset latch holding
(sb and rb both high) has no preferred state, so the decks gave the comparator's nodes .ic values at the full
supply. Held on the latch's capacitances while the supply starts at zero, those values sent the fourth pass to
9.8 V at the comparator's output inverter at ss_cold: 10 of the 30 cmrr samples there, the ac bench at
ss_cold_bcs, and in the CI run of 38bae01 the ac and noise benches at ss_cold ended in NaN from there. Without the
.ic lines 2 of 30 samples at tt and 9 of 30 at ss_cold failed instead, in the set-reset latch as the supply passed
its threshold with no side preferred. Three other starts did not hold: only the set-reset latch started 0.1 V
apart (2 of 8 failing ss_cold samples still failed), a 200 us rise (2 of 8 failed, and the figures moved by up to
24 dB because at ss_cold the chain is not settled 5 ms after a slower rise), and the strobe raised through an rc
during the rise so that the latch decides and then precharges (7 of 8 failed).

The comparator now has a power-up preference of its own (doc/notes/comp.rst): a pmos gate capacitor of about
25 fF from ql to vdda lifts ql as the supply rises, so the set-reset latch comes up reset, and the .ic lines are
gone from settled.inc and loops.sp. With it every one of the 90 cmrr runs (30 samples at each of tt, ss_cold and
ff_hot) gives a figure, and ac, noise and loops pass at the three corners and ac at ss_cold_bcs. A 4 fF capacitor
left 10 of the 30 ss_cold samples failing in the set-reset latch.

The smallest deck that still fails is the comparator's own block bench (``signoff sim benches/blocks/comp.toml
comp_tran``, schematic), which is not part of CI. With the power-up capacitor it stops with a timestep too small
at 101 ms at tt, 94 ms at ss_cold and 87 ms at ff_hot, and without it at 70 ms at tt. Traced at tt, its operating point puts
7.9e4 V on the bench's own nmos ``xln`` in the third pass and NaN in the sixth. Its strobe is still a plain pulse
source without the edge breakpoints of the chain benches. It stands as comp-tran in signoff/pending.

The powered-down domain and the clock edges
-------------------------------------------

Gating the aon clock while ``en`` is low (doc/failures/sleep-current.rst) changed the step history of the long
transients, and at ss_cold three of them stopped (``signoff sim signoff/sukfe.toml detect wake supply``,
schematic): detect at 34.5 us and supply at 34.6 us, both before ``en``, and wake at 2.75 ms.

- Supply deck at ss_cold, traced to 40 us: the steps before the failure are about 1 us long. The step to
  35.49 us puts 1.7 V on the comparator's output inverter in its first passes, then 36 V in the reference,
  1581 V in the bandpass OTA and 1.7e8 V in the low-noise OTA, and NaN four passes later. Nothing in the deck
  changes there. vdda floated where the header's leakage meets the leakage of the chain, a node of femtosiemens
  that feeds every block, so a Newton step could move the whole powered-down domain at once.
- Wake deck at ss_cold, traced to 2.76 ms: at every ``clk32k`` edge after ``en`` the internal nodes of the kit
  flip-flops swing to 8 to 70 V in the first passes and recover, until one edge at 2.75 ms ends in NaN. The clock
  was a pulse source, so each 20 ns edge was taken in a few long steps.

Two changes mend these. hdr now holds vdda at 0 V through an nmos clamp while powered down (doc/notes/supply.rst),
and with it the same supply deck ran past ``en`` to 2.2 ms with no pass beyond +-1.5 V. ``clk32k`` is now a PWL
source like the strobe, with a breakpoint every 2 ns across each edge and every 4 ns for 20 ns after it
(python/sukfe/strobe.py), and the same wake deck to 2.76 ms had no pass beyond 3 V, in 3 min 2 s of CPU against
2 min 50 s with the pulse source. With 1 ns and 40 ns it also had none but took 4 min 42 s, and with 4 ns across
the edge and no points after it the deck stopped at 34.2 us, in the powered-down domain before the clamp.

Guards that stand
-----------------

Each keeps the Newton iterates near the solution. None changes the circuit or a figure, as the comparisons in
doc/notes/run-time.rst show.

- The strobe and enable edges are PWL sources with a breakpoint every 1 ns across each edge, and every 2 ns for
  40 ns after a rising strobe edge and 200 ns after the enable edge (python/sukfe/strobe.py), so the latch
  regenerates in ns steps. The clock edges have one every 2 ns across and every 4 ns for 20 ns after each edge. With a plain pulse source in their place, and reltol 1e-3, the detection deck stopped
  at the second rising strobe edge at tt and at 7.04 ms at ff_hot.
- The wake and detection benches start with uic from the held state after a 20 us rise of vdd, because their
  operating point from nothing diverged at every corner tried.
- reltol stays at 1e-4 in the wake, detection and supply transients: at 1e-3 the detection deck stopped at
  191.3 us at ss_cold.
- pivrel=0.1 in the detection bench.
- The supply rise of the small-signal benches above, with reltol=1e-5 in their transient op (settled.inc,
  loops.sp, lna_loop.sp) and one step at every corner: 1 us in the ac, noise and cmrr benches and 50 us in both
  loop benches.
- The power-on reset's release is a regenerative edge at a time that no source marks. The benches that ramp vdd
  through it (por_1ms, por_10ms and the reset's own bench) hold every step to 0.2 us, and por_10us has breakpoints
  0.2 us apart from 0.35 to 1 V. With 1 or 2 us steps one in 20 to 60 mismatch runs of the reset alone ended
  with a timestep too small at the release (doc/failures/por-power-up.rst). The chain benches raise vdd in 20 us
  at the start, where the steps are short.
- With the 6/0.5 µm low-noise pair and the bandpass load of 0.3/10 µm (build of 6a6ff78), the loop bench's
  transient op ended in nan at tt with 50 us and with 10 us steps and ran at every corner with 20 us steps
  (`signoff sim` of copies of benches/loops.sp, schematic), so the bench takes 20 us. lna_tran, which starts from
  uic with its ideal bias sinks at zero, failed its first step at tt with the 6 µm pair; the 20 fF bias-wire
  estimates of the chain, placed on the sink nodes, let it run at every corner. The small-signal benches' release
  edge is chosen the same way (doc/failures/small-signal-op.rst).
