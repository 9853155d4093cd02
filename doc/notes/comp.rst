Comparator and threshold DAC
============================

The comparator (``spice/comp.spice``) is an NMOS-input StrongARM latch
followed by two inverter pairs and a NAND set-reset latch. It fires on the
rising edge of ``clk`` and precharges while ``clk`` is low, when its tail is
off and it draws only leakage. ``q`` is high when ``inp`` was above ``inn``
at the last rising edge and holds until the next one.

While ``clk`` is low both set and reset inputs of the set-reset latch are high, so as the supply rises the latch
has no preferred state. A pmos gate capacitor of 2 by 1 um (about 25 fF) from ``ql`` to ``vdda`` lifts ``ql``
with the supply, and the latch comes up reset with ``q`` low before the first strobe. Without it the transient
operating point of the small-signal benches went through the latch's balance point and ended in NaN in some runs
(doc/failures/simulator-nan.rst).

The threshold DAC (``spice/dac.spice``) is a 64-segment rhigh ladder of
about 10 Mohm across ``vdda``. A four-level transmission-gate tree driven
by ``thr[3:0]`` selects the tap at ``vdda * (32 + k) / 64`` for code ``k``,
and a 2 pF cap_cmim holds the selected tap. The control inverters run on
``vdda``, so the ``thr`` pins reach gates only.

Ports
-----

=====  =======  ==================================================
Cell   Port     Function
=====  =======  ==================================================
comp   vdda     switched supply
comp   vss      ground
comp   inp      aout, 2 pF in every bench
comp   inn      ladder tap from the DAC
comp   clk      strobe, 0 to vdd, decision on the rising edge
comp   q        decision, full swing on vdda
dac    vdda     switched supply, also the top of the ladder
dac    vss      ground, bottom of the ladder
dac    thr0-3   threshold code, thr0 least significant, 0 to vdd
dac    tap      selected tap with its 2 pF hold cap
=====  =======  ==================================================

Testbenches
-----------

All three run from ``benches/blocks/comp.toml``.

``dac_tran`` steps the code 0, 3, 15 and back to 0 at 100 us intervals. It
prints the tap error against ``vdda * (32 + k) / 64`` for each code, the
settling time to half an LSB after the rising step (3 to 15) and the falling
step (15 to 0), and the ladder current.

``comp_tran`` ramps ``inp`` by 40 mV across the tap over 64 strobes at
512 Hz, so the trip offset is resolved to 0.625 mV. It runs at code 0
(both inputs at vcm) and at code 10 (about vcm + 0.19 V), and prints the
offset at the first high decision of each run and the comparator supply
current over 40 strobes.

``comp_kick`` holds code 3 with ``aout`` 5 mV above and then 5 mV below the
threshold, driven through 1 Mohm. It prints the drop of the tap and of
``aout`` within 2 us of the decision edge and the number of wrong decisions.

Results
-------

Schematic, nominal devices.

============================  =======  =======  =======
Figure (bench)                tt       ss_cold  ff_hot
============================  =======  =======  =======
tap0_err_mv (dac_tran)        -0.02    -0.01    0.08
tap3_err_mv (dac_tran)        -0.05    -0.02    -0.08
tap15_err_mv (dac_tran)       -0.08    -0.02    -0.23
settle_us (dac_tran)          18.5     27.3     11.4
idac_ua (dac_tran)            0.121    0.082    0.211
offset_mv (comp_tran)         0.17     0.17     0.08
offset_high_mv (comp_tran)    0.22     0.18     0.28
icomp_na (comp_tran)          1.41     0.14     26.6
kick_tap_mv (comp_kick)       5.7      3.8      8.3
kick_aout_mv (comp_kick)      5.9      3.9      8.6
kick_errors (comp_kick)       0        0        0
============================  =======  =======  =======

A ten-sample mismatch run of ``comp_tran`` at tt, with the DAC replaced by a
3 Mohm and 2 pF source to save time, gave an offset sigma of about 4 mV
from the eight ramps that completed. The offsets above are upper bounds
within one ramp step. The comparator current at ff_hot is leakage through
the devices that hold a decision, and is above the 10 nA budget there.

Simulation
----------

The comparator benches use ``.option method=gear reltol=1e-4 chgtol=1e-16
trtol=1``. The latch nodes hold only a few fC, which is below the default
charge tolerance, so without these options the set-reset latch could flip
between two time points with no input, and runs stopped with "timestep too
small" at strobe edges. Some mismatch samples still stop this way (see the
last entry below).

Design notes
------------

The figures in these entries come from the benches of benches/blocks/comp.toml on the schematic, for the state of the circuit that each entry describes; they were not run again after the change that it records.

Ladder too slow at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 12 Mohm ladder the tap took 32.9 us to settle to half an LSB after
the 15 to 0 step at ss_cold, because rhigh is about 33 % above typical
there. The ladder was cut to 10 Mohm (156 kohm segments), which gives
27.3 us at ss_cold and raises the ladder current to 0.12 uA at tt.

Hysteresis from the latch load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the NAND latch directly on the StrongARM outputs the trip point moved
by 2.7 mV in the direction of the held decision. The NAND input capacitance
depends on the latch state, so the two outputs regenerated into unequal
loads. Two inverters per side now buffer the outputs, and both buffers start
every decision in the same state.

Kickback from a large input pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 6 um by 1 um input pair dropped both inputs by about 10 mV at each
decision, because the tail node falls from about 0.6 V and couples through
the gate-source capacitance. The pair was cut to 4 um by 0.6 um, which
still holds the offset near 4 mV sigma and brings the kick to 4 to 9 mV.

Stalled transients at strobe edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``method=gear reltol=1e-4`` alone, ``comp_tran`` stopped with
"timestep too small" at a strobe edge after 40 to 70 strobes, with or
without the DAC. Tighter ``chgtol`` and ``trtol=1`` let the nominal runs
finish at every corner, but two to five of ten mismatch samples still stop
at a strobe edge. The cause has not been found, and the chain benches with
many strobes can meet the same stop.
