Sequencer flow
==============

flow/run.sh takes rtl/seq.sv through the kit's stock OpenROAD flow (ORFS in ``$FLOW_HOME``, platform ihp-sg13g2). It calls the flow's Makefile with target ``finish``, so synthesis, floorplan, placement, clock tree synthesis, global and detailed routing, filler placement, the final extraction and the merged GDS all run, on two cores. The flow's ``make lvs`` fails as installed and is not called. Every run starts from an empty work folder (``$SIGNOFF_DIR/orfs`` under signoff, ``build/flow/orfs`` by hand), so nothing is written under ``$FLOW_HOME``.

After the flow the script reads the router's results and times the routed block. The routing figure is the number of entries in ``5_route_drc.rpt``, which must agree with the last violation count in the router's log, plus the net violations of ``check_antennas`` after routing. Both reports are empty when clean, so a missing report, a disagreement or an unparsed count stops the script. Timing runs flow/sta.tcl in two OpenROAD sessions, the slow Liberty (1.08 V, 125 C) and then the fast one (1.32 V, -40 C), each on ``6_final.odb`` with the ``6_final.spef`` that OpenRCX extracts from the routed layout in the flow's final step. Each session reads the project's SDC, propagates the clock, applies ``set_timing_derate -early 0.95 -late 1.05`` and reports the worst max and min slack. Max covers setup, recovery and the clock-gating setup of the latch gate, and min covers hold, removal and the gating hold.

=================== ========================================================================
Output              Meaning
=================== ========================================================================
``violations``      detailed-routing violations plus antenna net violations
``slack_slow_ns``   the smaller of the worst max and min slack with the slow Liberty (ns)
``slack_fast_ns``   the same with the fast Liberty (ns)
=================== ========================================================================

Flow settings
-------------

======================================= =====================================================================
Setting                                 Value and reason
======================================= =====================================================================
``CORNERS``                             ``slow fast``, so that repair sees both ends of the range
``HOLD_SLACK_MARGIN``                   0.1 ns
``DIE_AREA``, ``CORE_AREA``             96 um square die, core from 17.5 to 78.5 um (the platform's power straps need more than 54 um)
``PLACE_DENSITY``                       0.6
``CTS_CLUSTER_SIZE``                    8, the Liberty fanout limit
``CTS_BUF_DISTANCE``                    100 um
``MAKE_TRACKS``                         flow/seq/make_tracks.tcl, 0.48 um in x and 0.42 um in y on Metal1 to Metal5
``FASTROUTE_TCL``                       flow/seq/fastroute.tcl, layer adjustment 0.3
``FILL_CELLS``                          ``sg13g2_fill_1 sg13g2_fill_2``, no decap cells
======================================= =====================================================================

The stock Verilog reader takes rtl/seq.sv as it is, so read_slang is not used. The platform lists ``sg13g2_lgcp_1`` as a cell not to use. The instance in the RTL is kept as drawn, and the resizer leaves it alone.

Constraints
-----------

flow/seq/constraint.sdc defines ``clk`` at 30,500 ns. ``rst_n`` comes from the second of aon's two ``sg13g2_dfrbpq_1`` flip-flops, whose clock is clk32k through an ``sg13g2_and2_1``, so its release follows the same clock edge that seq uses. Its input delay is that path timed alone in OpenSTA with the kit's Liberty:

======== ======== ================================== ============
Bound    Library  Load on rst_n                      Delay (ns)
======== ======== ================================== ============
max      slow     75 fF, every reset pin of seq      0.72
min      fast     10 fF, one buffer and wire         0.18
======== ======== ================================== ============

Each bound is the extreme over both libraries, and it is used at both corners, so the slow session sees the early release and the fast one the late release. The port is driven by the flip-flop's Q. Assertion follows ``en`` asynchronously and is not timed. Every output drives one ``sg13g2_buf_1`` on vdda (2.15 fF slow, 2.47 fF fast), so the outputs carry a 2.5 fF load and no output delay. The SDC also sets the 5% derate, so that the flow repairs against the same timing that the script judges.

Results
-------

Run twice with ``/usr/bin/time -v signoff sim signoff/sukfe.toml flow --corner tt --out /tmp/flow_run``, with the same figures both times while other jobs shared the machine. The bench bears on no corner of the analog configuration (``tt`` only names the run). Timing is from the extracted layout (OpenRCX, ``6_final.spef``) with the slow and fast Liberty and the 5% derate.

=========================== ==============
Figure                      Value
=========================== ==============
violations                  0
slack_slow_ns               0.2567
slack_fast_ns               0.198
worst max slack, slow       30,498.2 ns
worst max slack, fast       30,499.1 ns
wall time                   57 s and 74 s
CPU time (user + system)    69 s and 89 s
=========================== ==============

Both worst min slacks are the removal check of ``rst_n`` at ``count[1]``. The clock reaches the registers through the latch gate and two buffer levels (0.41 ns at slow), and the flow's port buffer on ``rst_n`` (0.23 ns at slow) keeps the release behind it. The worst hold between registers is 0.529 ns at slow and 0.220 ns at fast. Max slack is the clock period less about 2 ns at both corners.

The routed block holds 64 standard cells, 1,163 um² of a 3,429 um² core (34 %), plus 638 fillers:

================================= ====== ===========
Cell type                         Count  Area (um²)
================================= ====== ===========
flip-flops (``sg13g2_dfrbpq_1``)  13     636.9
clock gate (``sg13g2_lgcp_1``)    1      27.2
clock buffers and inverter        4      32.7
port and repair buffers           8      58.1
inverters                         3      16.3
other logic                       35     391.9
================================= ====== ===========

Traps
-----

- The platform's ``make_tracks.tcl`` gives each layer one pitch in both directions (0.48 um on Metal1, 0.42 um on Metal2), which misses either the 0.48 um site or the 0.42 um row grid, so the design supplies its own tracks.
- The platform's power grid needs a core wider than 54 um (doc/failures/flow-core-width.rst).
- signoff prefixes the bench name to every printed figure, so the script prints ``violations = 0`` and not ``flow.violations = 0``.
