Supply header and always-on logic
=================================

hdr is one sg13_lv PMOS of 10 um by 0.5 um in two fingers from vdd to vdda, and one 0.15/0.13 um NMOS clamp from
vdda to vss. Both gates are ``hdr_b``, which aon drives high while ``en`` is low, so while powered down the header
is off and the clamp holds vdda at 0 V. Without the clamp vdda floated where the header's leakage met the leakage
of the chain (3 mV at ff_hot, 12 mV at tt in the sleep bench), and at ss_cold the long transients ended in NaN in
that floating domain before ``en`` (doc/failures/simulator-nan.rst). While awake the clamp leaks about 0.2 nA at
ff_hot.

aon sits on vdd and is built from kit cells. It holds the header drive (sg13g2_inv_1), a clock gate
(sg13g2_and2_1) that passes ``clk32k`` only while ``en`` is high, a synchroniser of two sg13g2_dfrbpq_1 that
clears while ``en`` is low and releases ``rst_n`` on the second rising ``clk32k`` edge after ``en`` rises, and the
and gates that hold ``qrs`` and ``ready`` low until then.

=========  =========  ============================================================
Port       Direction  Function
=========  =========  ============================================================
vdd, vss   supply     always on
en         in         enable pin, clears the synchroniser while low
clk32k     in         clock pin, runs while powered down
dec        in         comparator decision from the vdda domain
ready_seq  in         ``ready`` of seq, buffered on vdda
qrs        out        ``dec`` and ``ready_seq`` gated by ``rst_n``
ready      out        ``ready_seq`` gated by ``rst_n``
rst_n      out        reset of seq, low until the second clock edge after ``en``
hdr_b      out        header gate, the inverse of ``en``
=========  =========  ============================================================

Powered-down current
--------------------

The sleep bench (``benches/blocks/sleep.sp``, run with ``signoff sim benches/blocks/sleep.toml sleep --corner C``)
holds a copy of the top level with a zero-volt source on every supply pin and on each block that vcm reaches. It
starts from the power-down state of the supply bench, runs the clock throughout, and averages over the asleep
window of the supply bench (the 16 clock periods before 2 ms) under chgtol=1e-16 and trtol=1. Schematic figures,
with aon holding the power-on reset and the and gate that joins it to ``en`` (runs of the tree of 4c5629e):

==========  ========  ===========  ========  ========  ========
Corner      total     aon          header    vcm       vdda
==========  ========  ===========  ========  ========  ========
ff_hot      43.29 nA  40.89 nA     1.34 nA   1.00 nA   -0.49 nA
tt          1.64 nA   1.26 nA      0.04 nA   0.22 nA   -1.27 nA
share       50 nA     15 nA        15 nA     5 nA
==========  ========  ===========  ========  ========  ========

The vdda column is what the chain returns through the clamp as its capacitors discharge. supply_sleep is met,
but aon is over its share. Each kit flip-flop leaks 11.4 to 13.3 nA at ff_hot when static, so two of them exceed
15 nA whatever the rest of the block does. Before the power-on reset was added the bench read 37.98 nA in all and
35.58 nA in aon at ff_hot. The reset's own bench reads 1.46 nA at ff_hot once released (doc/notes/por.rst), and the
rest of the 5.3 nA that aon gained is the kit and gate.

The first build clocked the flip-flops while powered down. They then drew about 29 nA more than static, most of it
while each 20 ns clock edge passed the cells' clock inverters, and the sleep bench read 63.5 nA at ff_hot, 61.2 nA
of it in aon. An aon of its own transistors (the same master-slave, 0.3/1 um PMOS, 0.15/0.13 um NMOS and a stack of
two in every pull-down that holds off the supply) brought aon to 5.38 nA and supply_sleep to 7.80 nA at ff_hot,
but the chain transients ended in NaN at clock edges with it (doc/failures/sleep-current.rst), so it is not in the
design.

Supply bench
------------

``benches/supply.sp`` starts from the power-down state of ``benches/wakeup.inc`` and raises ``en`` at 2 ms. The
asleep figure is the average of the vdd and vcm currents over the 16 clock periods before that, after a rise that begins
with the strobe's first edge at 0.2 ms has settled (at tt the current falls from 6.7 nA at 0.4 ms to 1.9 nA at
1 ms in the tighter run below). The active
figure is the average over one whole strobe period from 4.3 ms after ``en``, when seq has gated its own clock.
The comparator draws differently in the two strobe phases, so a 1 ms window moved the figure by up to 3.4 %
at ff_hot. ``clk32k`` runs from the start and stops after the first 33 periods of that window, so the active
figure holds the aon flip-flops without a clock through the whole window.

The settings were chosen against a tighter run, the same deck with chgtol=1e-16 and trtol=1 added and run to
10 ms (its active figure over the same strobe period integrated from its saved waveform). That comparison was
made with the aon of its own transistors described above; figures from
``signoff sim signoff/sukfe.toml supply --corner C``, schematic:

==========  ===========  ===========  ===========  ===========  ========
Corner      asleep (nA)  tighter run  active (uA)  tighter run  CPU (s)
==========  ===========  ===========  ===========  ===========  ========
tt          1.867        1.865        1.178        1.174        341
ss_cold     1.253        not run      0.790        not run      305
ff_hot      7.80         7.79         2.706        2.697        497
==========  ===========  ===========  ===========  ===========  ========

With the design as it stands (kit-cell aon with its clock gate, the vdda clamp, the stepped clock, the shared
transient settings of ``benches/wakeup.inc`` and the reference's start-up pull-up) the same bench reads, in the CI
run of commit 68c0b29 (schematic, ss_cold not run there):

==========  ===========  ===========  ==========
Corner      asleep (nA)  active (uA)  wall (s)
==========  ===========  ===========  ==========
tt          1.641        1.206        485
ff_hot      43.58        2.794
==========  ===========  ===========  ==========

An earlier run of the same bench at all three corners, on an earlier build,
read 1.466, 0.555 and 37.98 nA asleep and 1.181, 0.790 and 2.758 uA active at tt, ss_cold and ff_hot (``signoff sim
signoff/sukfe.toml detect wake supply --corner tt,ss_cold,ff_hot``, schematic), within 0.4 % of the tighter run. The CPU times vary with the load on the machine (412 s and
423 s at tt and ff_hot in an earlier run with a 10 us print step). With reltol 1e-3 the run at tt stopped with a
timestep too small 0.1 ms after ``en``, and the sleep bench cut to 0.4 ms at tt (runs not committed) gave 2.46 nA
with reltol 1e-3, chgtol=1e-16 and trtol=1 against 4.12 nA with the tighter settings, so reltol 1e-4 with the
default truncation and charge tolerances stands. The bench is still about three times over its 120 s at tt. In
the cut run about 150 time points fell in each clock period at these settings and 55 to 75 at reltol 1e-3, most
of them in the step ramps that restart at the corners of each pulse, and the clock must run through the 126
periods of wake-up, so the timeline holds about 240 periods.

With the aon of its own transistors and a 10 us print step, the run at ss_cold stopped with a timestep too small at 2.00394 ms, the first falling
``clk32k`` edge after ``en`` (3.9 us after it), with the header fully on and vdda at 1.08 V, and the same under
pivrel=0.1 and under trtol=1 alone. With ``set ngdebug`` and every node saved from 1.995 ms, no stored node moved
fast before the failing step except the clock path (``clk32k`` and the aon clock phases), the node named in the
warnings was vcm with NaN, and at the last stored point only aon's floating clock-inverter stack node (−84 mV) and
the gain stage's pseudo-resistor middle nodes (1.16 V) were outside the rails. It is the failure of
doc/failures/simulator-nan.rst. The same deck with chgtol=1e-16 and trtol=1 ran past 2.1 ms. The bench now uses a
1 us print step, which sets only the first step and with it the step history, and runs at all three corners;
tt and ff_hot gave the same figures as with 10 us to five digits.
