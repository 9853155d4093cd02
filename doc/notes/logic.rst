Sequencer logic benches
=======================

The sequencer (``rtl/seq.sv``) and the always-on glue (``spice/aon.spice``) are simulated together in Icarus. aon is
taken from its own SPICE netlist, so the benches see the cells and connections that the transistor benches see.
``python/sukfe/aon_verilog.py`` reads the netlist and writes a structural module ``aon`` to ``build/rtl/aon.v``. Each
instance's nodes are matched to the cell's Verilog pins through the port order of the kit's ``.subckt`` line, the
supply pins are dropped, a signal pin on ``vdd`` or ``vss`` becomes a constant, and the output of the power-on reset
instance (``por``) becomes the module input ``por_b``. Port directions follow from the cells: a port driven by a cell
output is an output. The generator stops with an error on a cell that is not in the kit's SPICE and Verilog views, on
a line it cannot read, on a supply pin on a signal node, on a net with two drivers and on a missing kit file.

The kit cells come from the kit's own Verilog models with their specify blocks removed. One
make rule writes two copies, ``build/rtl/logiccells.v`` and ``build/rtl/logiccells_ones.v``. In the second every
sequential primitive (``ihp_dff_r`` of the flip-flops and ``ihp_latch`` of the clock gate) starts at 1. The models
have no delay, so ``tests/logic/logic_top.sv`` passes ``rst_n`` to seq 1 ns late, as the flip-flop and the bridge do
in the chain. Without it seq would count on the edge that releases its reset or not, by event order alone.

``tests/logic/run.sh`` builds and runs both benches from the sources of the tree it sits in and prints the two
figures. It exits non-zero when a compile or a simulation fails or a figure is missing. ``make logic`` runs it, and
the signoff bench ``logic`` runs it once, with no corner.

Reset test
----------

``tests/logic/reset_tb.sv`` holds ``en`` high from time zero with clk32k running, and the only reset is a 100 us
low pulse on ``por_b`` from time zero. It is compiled twice:

=========== ================================== ==========================================================
Run         Kit primitives                     Sequencer registers
=========== ================================== ==========================================================
unknown     unknown (Icarus default)           unknown
all ones    1, from ``logiccells_ones.v``      ``count`` and every output register set to 1 at time zero
=========== ================================== ==========================================================

After the pulse, every output of aon and seq (``bias_en``, ``boost``, ``fs_lna``, ``fs_bpf``, ``fs_pga``,
``ready_seq``, ``rst_n``, ``ready``, ``qrs``, ``hdr_b``) is sampled 1 ns after every clock edge for 140 cycles, past
done, while ``dec`` toggles every 41 us. Each unknown sample counts, as does any unknown between edges. A run in
which ``ready`` never rises stops with an error, so the bench gives no figure. ``unknown_outputs`` is the sum over the
two runs.

clk32k is undefined until 1 ns, so the clear reaches aon's two flip-flops ahead of the first clock transition. In
the run from all ones their primitives start at 1 by their initial statement and the clear takes them to 0 within
time zero, before any display can read them, so the run itself cannot show them at 1. A copy of the run from all
ones with ``por_b`` held high, run by hand and not committed, gave unknown outputs from 1 ns on, because the first
flip-flop's data input, tied high, also settles from unknown at time zero while its clock is undefined. The test
therefore fails when the power-on reset is missing. The run from all ones differs from the run from unknown mainly in
seq's counter, its output registers and its clock-gate latch.

Sequencer bench
---------------

``tests/logic/seq_tb.sv`` runs aon and seq on the unchanged kit copy, with the same power-on pulse at time zero.
Its reference is the step table, written out in the bench and counted from the clock edge that releases seq's reset,
which must be the second rising edge after the clear of the synchroniser lifts:

================ ====== ==============================================
Step             Cycles Outputs high
================ ====== ==============================================
reset release    2      none
bias             16     bias_en
settle           32     bias_en, boost, fs_lna, fs_bpf, fs_pga
hold             32     bias_en, fs_lna, fs_bpf, fs_pga
release lna      4      bias_en, fs_bpf, fs_pga
release bpf      32     bias_en, fs_pga
release pga      8      bias_en
done             --     bias_en, ready
================ ====== ==============================================

``en`` is driven through five runs of the table:

===== ========================================================================================================
Run   Ends with
===== ========================================================================================================
1     the whole table and 12 cycles of done, then ``en`` low for five rising edges
2     ``en`` dropped at cycle 60 (hold) for three rising edges
3     ``en`` low across exactly one clock edge, a falling one, at cycle 100 (release bpf)
4     ``en`` low across one rising edge and the falling edge after it, at cycle 30 (settle)
5     the whole table and 12 cycles of done, then ``en`` low
===== ========================================================================================================

``en`` rises only while clk32k is low. Rising while clk32k is high, it would give the synchroniser a clock edge at the
instant its clear lifts, which a flip-flop resolves either way and which the zero-delay models resolve by event order.

Checks, each counted once per run however often it fails:

=============================== ======================================================================================
Check                           Fails when
=============================== ======================================================================================
step table                      an output differs from the table, 100 ns after any clock edge, one check for each
                                output in each step, in the two synchroniser edges, in the power-on pulse and while
                                ``en`` is low (every output low, ``hdr_b`` high)
bias held                       ``bias_en`` falls while ``en`` is high, or is low as ``en`` falls after the bias step
boost lead                      ``boost`` is not low at least 32 cycles before the first fall of any fast-settle line
clock stopped                   seq's gated clock rises after the edge that enters done
registered outputs              an output of seq changes more than 10 ns after a rising clock edge while released
settled at release              a stage of the model is more than 1 mV from its target as its fast-settle line falls
settled at boost end            a Miller stage of the model is more than 1 mV from its target as ``boost`` falls
ready settled                   ``ready`` is high while a stage of the model is not released, the reference is below
                                99 % or the model's aout is more than 2 mV from its target
run count                       the stimulus does not complete five runs of the table
=============================== ======================================================================================

``failures`` is the number of failed checks.

Model of the driven blocks
--------------------------

The bench models the reference and the three stages with real variables on a 1 us step. Levels are in volts from
each stage's target. The reference current rises towards 1 with a time constant of 50 us while ``bias_en`` is high
and is 0 otherwise. A stage in fast-settle moves towards its target at the smaller of its distance over 20 us and its
slew rate, scaled by the reference current. A Miller stage (bpf, pga) slews eight times faster while ``boost`` is
high, and as ``boost`` falls its output moves by n·UT·ln 8 (n = 1.4, 75 mV), whether in fast-settle or not. At its
release a stage adds its injection step and from then on only passes changes of its input, times its gain, because
its pseudo-resistors hold for seconds. While ``en`` is low every stage returns to its powered-down level.

===== ==== ============= ========== =================
Stage Gain Slew (V/ms)   Injection  Powered-down level
===== ==== ============= ========== =================
lna   25   1             2 mV       0.3 V
bpf   4    0.3, 2.4      2 mV       0.4 V
pga   2    0.3, 2.4      0.5 mV     0.5 V
===== ==== ============= ========== =================

With the table as designed, each release step is absorbed by the next stage while it is still in fast-settle, the
boost step is gone before the first release, and aout is left with the gain stage's own 0.5 mV.

Results
-------

Measured by running ``signoff sim signoff/sukfe.toml logic --corner tt --out /tmp/logic_run``, on the RTL of seq and
the aon netlist with the kit's Verilog cell models (no transistor level is simulated):

================= ====== =====
Figure            Limit  Value
================= ====== =====
unknown_outputs   0      0
failures          0      0
================= ====== =====

The planted fault ``tests/faults/seq_boost_until_release.patch`` ends ``boost`` with the low-noise release. Applied to
a copy of the tree, ``tests/logic/run.sh`` there gives ``failures = 10`` and ``unknown_outputs = 0``.
