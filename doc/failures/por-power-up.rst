Power-on reset: power-up state, leakage and release
===================================================

The power-on reset (doc/notes/por.rst) went through several builds. Each was run with ``signoff sim
benches/blocks/por.toml por_ramp`` at tt, ss_cold and ff_hot on 10 us, 1 ms and 10 ms ramps from 0 V (schematic).
The variants were edits of spice/por.spice and are not kept.

Latch released at power-up
--------------------------

The first build was a latch whose node ``q`` was pulled down by a wide NMOS (2/0.13 um) once a PMOS-diode level
detector passed its threshold. On the 10 ms ramp at ff_hot it released at 0.02 to 0.1 V. Below about 0.1 V the latch
has no gain, and the state it keeps is set by the leakage on each node. The detector's wide pull-down leaked more
than the latch's own pull-up supplied, and the 294 fF capacitors meant to hold the state pass only tens of pA on a
10 ms ramp. Widening the latch's pull-up instead raised the release to 1.07 V at ss_cold, because the detector then
had to overpower it.

Fix: the detector no longer fights the latch. ``g`` opens a PMOS in series with the latch's pull-up, and the
pull-down it turns on is a weak series pair. The latch's reset side is several times wider than its released side.
Over 20 mismatch samples at each corner every run now holds the reset state from 0 V.

Leakage once released
---------------------

The first build drew 13.2 nA at ff_hot once released. Its devices that are on once released were two 0.15/4 um devices and a 2/0.13 um
NMOS with its gate near vdd. With these at 0.15/0.13 um and 0.3/0.13 um the next build drew 1.66 nA, so most of it
was gate tunnelling.
In later builds the operating point of each device (the PSP ``ids``, ``igs`` and ``igd`` values printed in a hand-run
deck at ff_hot) showed gate currents of a few pA and put the rest in devices that are off with the whole supply
across them: 0.97 nA in a 0.3/0.13 um PMOS against 0.36 nA in a 0.5/0.2 um one, 3.3 nA in a 0.15/0.5 um NMOS and
1.1 nA in a 0.15/10 um NMOS against 0.29 nA in a 0.15/0.13 um one. A level detector built on the ratio of two
leakage currents drew 40 nA at ff_hot through its 4/0.5 um NMOS and did not release at ss_cold within 15 ms. Single
devices in place of the series pairs drew 9.0 nA at ff_hot.

Fix: small gates on every device that is on once released, 0.13 um NMOS and 0.2 um or longer PMOS where the supply
is across an off device, and series pairs where both are not enough. The build in the tree draws 1.46 nA at ff_hot
and 0.054 nA at tt.

Release taken in long steps
---------------------------

With steps of 1 or 2 us the release ended the run with a timestep too small in one of 20 to 60 runs with
mismatch, and in some runs at nominal corners when the whole aon was simulated. tools/osdi_trace.c showed Newton
iterates of tens to hundreds of volts on the series-pair nodes and on ``q`` in the step of the release, which is the
missing voltage limiting of the kit's PSP model (doc/failures/simulator-nan.rst). Capacitors of 37.5 fF on ``h``
and ``g`` and 96 fF on ``a`` slow the edge but did not remove it, and neither did single devices in place of the
pairs, nor ``trtol=1`` alone.

Fix: every bench that ramps vdd through the release holds its steps to 0.2 us there. All 120 mismatch runs of the
reset alone then ran to the end.
