Run time of the long transients
===============================

The wake, detection and supply benches spend their time in time points, and the time points gather at edges.
One Newton iteration of the whole chain costs about 2.2 ms of CPU (1915 equations, 87 % of it in the device
evaluation of the PSP model), and each accepted point takes three to four iterations. Between edges the 50 us
maximum step leaves about ten points per millisecond. At each edge the step falls to picoseconds while kit cells,
the comparator latch and its output gates switch, and ngspice cuts the step again after every breakpoint of a
source. The Newton iterates also swing far at edges (doc/failures/simulator-nan.rst), so a step that is too long
is rejected and retried.

All figures below come from copies of the signoff decks run by hand on the schematic with ngspice's ``rusage``,
on the 8-core machine while one to nine other one-thread runs shared it. The point and iteration counts are
exact and repeatable, but the seconds moved with the load, so they compare only roughly.

Tolerances
----------

The first 30 ms of the detection deck at tt (clock phase, release and 15 strobes):

.. list-table::
   :header-rows: 1

   * - Settings
     - Accepted points
     - Iterations
     - Analysis time
   * - reltol 1e-4, chgtol 1e-16 (before)
     - 67,798
     - 262,011
     - 904 s
   * - reltol 1e-4, chgtol default (1e-14)
     - 31,997
     - 128,400
     - 281 s
   * - reltol 1e-3, chgtol default
     - 22,891
     - 91,632
     - 204 s
   * - reltol 1e-4, chgtol 1e-16, trapezoidal, 1 ms only
     - 10,838 of 14,191
     - 45,680 of 57,976
     - 130 of 159 s

chgtol=1e-16 asked for charge accuracy of 1e-16 C on every capacitor, which only the fF nodes of the logic
and the latch ever feel, and it tripled the points. reltol=1e-3 is not used: the same deck at ss_cold stopped
at 191.3 us, the clock edge that enables the bias, with NaN in every node, and at reltol 1e-4 it runs.

Strobe breakpoints
------------------

The strobe was a PWL source with a breakpoint every 1 ns across each 20 ns edge and every 2 ns for 100 ns after
it, on both edges. With chgtol at its default, the points of one strobe period after release were about 800,
most of them inside the 120 ns after each edge. The latch only regenerates after the rising edge, so the falling
edge now keeps its 1 ns points across the ramp and none after it, and the rising edge keeps 40 ns of 2 ns points
(python/sukfe/strobe.py). That gives about 480 points a period, and a run with one more point after each
falling edge took 117,961 iterations against 128,400 in the first 30 ms at tt. A lighter strobe, with 5 ns points across each edge and 10 ns points for 40 ns after it, took
112,863 iterations there and ran the first 30 ms at ss_cold as well, but was not run over the whole record, so
the 1 ns points across the edges, on which the NaN guard was first built, were kept. The analysis times of these
runs are not compared, because the load on the machine changed between them. With a plain pulse source and
reltol 1e-3 the deck stopped at the second rising edge at tt and at 7.04 ms at ff_hot.

Clock breakpoints
-----------------

``clk32k`` is a PWL source like the strobe, with a breakpoint every 2 ns across each 20 ns edge and every 4 ns for
20 ns after it, on both edges, because the kit flip-flops switch on both (doc/failures/simulator-nan.rst). In the
runs of ``signoff sim signoff/sukfe.toml detect wake supply --corner tt,ss_cold,ff_hot`` (schematic, nine runs
sharing the machine) the wake run at tt grew from 37,602 to 50,350 points, about 91 more for each of the 140
clock periods, supply from 35,224 to 58,437 and detect from 174,479 to 187,291, while the wall times stayed
within the spread of the load: 428 and 424 s for wake, 425 and 485 s for supply and 1,311 and 1,289 s for detect.
The added points converge in fewer iterations than the long steps they replace, which swung far and were
rejected.

Comparison with the tighter run
-------------------------------

Detection, 0.6 s at tt: the settings before (reltol 1e-4, chgtol 1e-16, the old strobe) against the settings
now (reltol 1e-4, chgtol default, the new strobe, pivrel 0.1 in both):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - accepted points
     - 403,843
     - 169,693
   * - analysis time
     - 3,580 s
     - 1,449 s
   * - aout at the first R peak (0.147 s)
     - 0.68721 V
     - 0.68723 V
   * - aout at the second R peak (0.553 s)
     - 0.68778 V
     - 0.68779 V
   * - aout 4, 10 and 50 ms after enable
     - 0.60017, 0.60410, 0.60140 V
     - 0.60019, 0.60412, 0.60142 V
   * - largest aout difference after 4.1 ms
     -
     - 0.048 mV
   * - decisions that differ, of 307
     -
     - 0
   * - errors, latency
     - 0, 7.657 ms
     - 0, 7.657 ms

The new settings at ss_cold and ff_hot ran the whole 0.6 s (1,418 s and 1,433 s) with 0 errors and latencies
of 8.203 ms and 6.250 ms, as in the CI run of the settings before.

Wake, 50 ms at tt, before (chgtol 1e-16) against chgtol default: aout - vcm differs by at most 0.015 mV from
4.1 ms to 50.1 ms (0.0585 against 0.0633 mV at 4.1 ms, 0.1548 against 0.1581 mV at 50.1 ms), and the figure
reads 4.5555 against 4.5485 mV; analysis time 939 s against 382 s. With the new strobe and pivrel 0.1 as well,
the wake figure reads 4.548 mV at tt (392 s), 3.192 mV at ss_cold (347 s) and 6.760 mV at ff_hot (413 s).

What stays over
---------------

The detection bench still takes about three times its 500 s budget and the wake bench about twice its 150 s.
About half the wake's points fall in the 140 clock cycles before the sequencer gates the clock, about 135 a
cycle, spent in the switching of the aon flip-flops, which are kit cells. A run at reltol 1e-3 would save a
further third but does not hold at ss_cold, for the reason in doc/failures/simulator-nan.rst.
