Power-on reset
==============

The power-on reset (``spice/por.spice``) sits in aon on vdd. Its output ``por_b`` is low while vdd rises and goes
high once vdd has passed a threshold. An sg13g2_and2_1 in aon combines it with ``en``, so the two synchroniser
flip-flops are cleared while ``en`` is low or while the reset holds, and a supply that comes up with ``en`` already
high starts seq from its reset state. Once released, the circuit draws only leakage.

Circuit
-------

A latch holds the state. Its node ``q`` is high and ``por_b`` low from power-up until release. Below about 0.1 V the
latch has no gain, and the state it keeps is set by the ratio of the leakage currents on each node, because on a
10 ms ramp the current through a few hundred fF is far smaller than the leakage at ff_hot. The devices that hold
the reset state are therefore several times wider than those that hold the released state, and the pull-down
that releases the latch stays off until then. Two 294 fF capacitors keep the same state on fast ramps.

A level detector runs only while ``por_b`` is low. Node ``a`` sits one PMOS diode (10/0.13 um, loaded by a
0.15/10 um NMOS) below vdd, and two inverters turn it into ``g``. Once ``g`` rises it opens the PMOS that holds
``q`` up and turns on a weak pull-down, so the detector never has to overpower the latch. When ``por_b`` rises, the
detector's supply switch opens and ``a`` is pulled to 0 V.

The threshold follows the sum of an NMOS and a PMOS threshold voltage, so it moves with process and temperature.
It is kept below the 1.08 V floor at ss_cold with about 0.13 V to spare, which puts it near 0.43 V at ff_hot, where
the kit flip-flops still switch.

Every device that is on once released has a small gate, so that gate tunnelling stays in the picoamperes. The
devices that are off with the full supply across them are 0.13 um NMOS, whose off current per um is the lowest of
the NMOS lengths, or 0.2 um and longer PMOS, or series pairs.

Figures
-------

Reset alone (``signoff sim benches/blocks/por.toml por_ramp --corner tt,ss_cold,ff_hot --at tramp=10u,1m,10m``,
schematic), vdd from 0 V:

========= ================ =============== ================ ===========================
Corner    Release, 10 us   Release, 1 ms   Release, 10 ms   Current once released
========= ================ =============== ================ ===========================
tt        0.762 V          0.702 V         0.700 V          0.054 nA
ss_cold   0.975 V          0.923 V         0.921 V          0.005 nA
ff_hot    0.506 V          0.433 V         0.430 V          1.46 nA
========= ================ =============== ================ ===========================

The release voltage is that of vdd when ``por_b`` crosses vdd/2. On the 10 us ramp it is higher, because the detector
lags the supply.

With mismatch (``signoff sim benches/blocks/por.toml por_ramp --corner ff_hot,ss_cold,tt --at tramp=10u,10m
--samples 20``, schematic) all 120 runs released, with no run ending early:

========= ==================== ====================
Corner    Release, 10 us       Release, 10 ms
========= ==================== ====================
tt        0.731 to 0.777 V     0.665 to 0.729 V
ss_cold   0.941 to 0.988 V     0.883 to 0.949 V
ff_hot    0.484 to 0.523 V     0.404 to 0.458 V
========= ==================== ====================

The current once released reads 1.22 to 1.58 nA at ff_hot over the 20 samples.

In the chain, the sleep bench at ff_hot (``signoff sim benches/blocks/sleep.toml sleep --corner ff_hot``,
schematic) reads 43.29 nA in all, of which aon takes 40.89 nA, against 35.58 nA for aon before the reset and its
and gate were added (doc/failures/sleep-current.rst). At tt it reads 1.64 nA in all.

Power-on with ``en`` tied high
------------------------------

The benches ``por_10us``, ``por_1ms`` and ``por_10ms`` of signoff/sukfe.toml run hdr, aon with its power-on reset,
seq in Icarus through d_cosim and the ``ready`` buffer, with ``en`` tied to vdd through 1 kohm. Each ramp starts at
0.3 V with both synchroniser flip-flops at 1 (their latch nodes set by ``.ic``) and the reset in the state that its
own bench shows it in at 0.3 V. ``uncleared`` counts the flip-flops still at 1 when ``por_b`` crosses vdd/2, and adds
2 for each that did not start at 1. seq's cells switch at about half of vdda, which rises with vdd here, so the
bridges into Icarus compare ``rst_n`` and clk32k with half of vdda.

On the 10 us ramp clk32k runs from 5 us, and the run goes on to ``ready``. ``sequence_ms`` is the time from the
release to ``ready``: two synchroniser edges and the whole table, 3.78 to 3.97 ms. On the 1 ms and 10 ms ramps
clk32k starts once vdd has reached its final value, as a 32 kHz crystal oscillator takes far longer than the ramp
to start. ``started`` is 1 when, twelve clock periods later, ``rst_n`` is high, ``bias_en`` is high and ``boost`` is
still low, so seq has left its reset and is in its bias step. The whole table after that start is the one that the
wake bench runs from the same flip-flops.

Figures of ``signoff sim signoff/sukfe.toml por_10us por_1ms por_10ms --corner tt,ss_cold,ff_hot`` (schematic):

========= ========================= ========================= ==================== ===================
Corner    Release (V), 10 us, 1 ms,  uncleared, every ramp      sequence_ms, 10 us   started, 1 and
          10 ms                                                                      10 ms
========= ========================= ========================= ==================== ===================
tt        0.762, 0.702, 0.700       0                         3.877                1, 1
ss_cold   0.975, 0.923, 0.921       0                         3.905                1, 1
ff_hot    0.506, 0.433, 0.430       0                         3.879                1, 1
========= ========================= ========================= ==================== ===================

The CI run of 4c5629e gave the same figures. At release the two flip-flops read at most 26 uV. The 1 ms and 10 ms decks took 13 to 16 s and 63 to 66 s of wall
time at each corner and the 10 us deck 65 to 72 s, one thread each with eight runs sharing the machine, most of it in
the 0.2 us steps and in the clock edges.

The release is a regenerative edge. With steps of 1 or 2 us the kit's PSP model, which has no voltage limiting,
took Newton iterates to tens of volts and then NaN in one of 20 to 60 runs with mismatch, as in
doc/failures/simulator-nan.rst, so every bench that ramps vdd through the release holds its steps to 0.2 us there:
the 1 ms and 10 ms decks as their longest step, and the 10 us deck by breakpoints 0.2 us apart from 0.35 to 1 V.
The chain benches raise vdd in 20 us from 0 V at the start, where the steps are short, and ran at the three
corners with the reset in place.

A dip of vdd that does not go below the latch's hold level (about 0.1 V) does not rearm the reset. It is a power-on
reset and not a brown-out detector.
