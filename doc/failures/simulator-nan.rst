NaN in the transient solution
=============================

Some runs stop with "Timestep too small" or "Transient op failed", and every node then reads NaN. It has been
seen at strobe and clock edges of the wake and detection benches, at the enable of the bias at ss_cold, in the
transient op of the small-signal benches, and in 6 of the 30 cmrr samples at tt.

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
signoff/pending, with the cmrr sample 6 deck named.

Guards that stand
-----------------

Each keeps the Newton iterates near the solution. None changes the circuit or a figure, as the comparisons in
doc/notes/run-time.rst show.

- The strobe and enable edges are PWL sources with a breakpoint every 1 ns across each edge, and every 2 ns for
  40 ns after a rising strobe edge and 200 ns after the enable edge (python/sukfe/strobe.py), so the latch
  regenerates in ns steps. With a plain pulse source in their place, and reltol 1e-3, the detection deck stopped
  at the second rising strobe edge at tt and at 7.04 ms at ff_hot.
- The wake and detection benches start with uic from the held state after a 20 us rise of vdd, because their
  operating point from nothing diverged at every corner tried.
- reltol stays at 1e-4 in the wake, detection and supply transients: at 1e-3 the detection deck stopped at
  191.3 us at ss_cold.
- pivrel=0.1 in the detection bench.
- reltol=1e-5 in the transient op of the small-signal benches (settled.inc, loops.sp, lna_loop.sp), with steps
  of 1 us at tt and ff_hot and 2 us at ss_cold in the ac and noise benches, 50 us in both loop benches, and 1 us
  in the cmrr bench.
