Current reference
=================

iref is a beta-multiplier. A 1:1 PMOS mirror sits over an 8:1 NMOS pair, and 2 Mohm of rppd degenerates the wide side, so the core current is n·UT·ln 8 / R. A start-up node (kick) is precharged high while `bias_en` is low and pulls the PMOS gate down once `bias_en` rises, until the NMOS sense device copies the core current and holds kick low. Outputs are NMOS sinks of 1, 1/2 and about 1/7 of the core unit.

Start-up
--------

The startup bench (``benches/startup.sp``) enables copies of iref from held states and reads the current of each
copy's 50 nA sink. A copy whose current lies outside 25 to 150 nA when it is judged counts once in ``failed``, and
the startup row allows none. The deck holds eleven states in two transient runs:

================== ======================================= ========================================= ======================
Run                vdda and bias_en                        Held state                                Judged
================== ======================================= ========================================= ======================
first, uic         rise together in 50 us                  five .ic states: both gates at vss, both  mean from 1.8 to 2 ms
                                                           at vdd, crossed, both mid-rail, and vgp
                                                           at vdd with vgn at vss
first, uic         vdda up at 50 us, bias_en at 0.3 ms     the disable switches' zero-current rails, 488 us after bias_en
                                                           kick precharged
second             both up from the start                  the same five .ic states, kept by the     at 488 us
                                                           operating point until t = 0
================== ======================================= ========================================= ======================

Boost and fast-settle start 16 clk32k cycles (488 us) after ``bias_en`` rises, so the reference must carry its
current by then. The second run takes its start from the operating point and not from uic, because under uic each
device's inner gate node starts at 0 V and takes part of a held gate's charge at the first step (a gate held at
1.2 V with vdda up fell to 0.80 V at tt). The held states of the first run are therefore only approximate.

Every held state ends at the same current at each corner, and ``failed`` is 0 at every corner and crossing
(``signoff sim signoff/sukfe.toml startup --corner tt,ss_cold,ff_hot`` and
``signoff sim benches/blocks/crossings.toml startup``, schematic):

=========== ======
Corner      I (nA)
=========== ======
tt          54.7
ss_cold     42.1
ff_hot      78.0
ff_hot_1v08 71.7
ss_cold_bcs 51.7
ff_hot_wcs  64.9
=========== ======

One corner of the bench takes 4.4 to 5.6 s of CPU on one thread (ngspice alone on the decks that signoff sim
wrote, with other runs sharing the machine).

Start-up branch and core leakage
--------------------------------

The core leaves its zero-current state through its own leakage, so on these models the start-up branch is not
needed by the end of the bias step. With the gate of xst1 on vss (the planted fault ``iref_startup_cut``) the bench
still reads ``failed`` = 0 at every corner and crossing, and the fault is not caught. The table gives the time from
release to 25 nA, from the same decks with a crossing measure added (ngspice alone, schematic). The right-hand
columns are the second run's zero-current state with kick discharged.

=========== ================= ============== ===================== ==================
Corner      switches, intact  switches, cut  zero current, intact  zero current, cut
=========== ================= ============== ===================== ==================
tt          0.018 us          28.2 us        20.4 us               25.4 us
ss_cold     0.023 us          365.7 us       324.6 us              326.5 us
ff_hot      0.017 us          2.69 us        0.36 us               2.54 us
ff_hot_1v08 0.019 us          2.87 us        0.46 us               2.74 us
ss_cold_bcs 0.023 us          364.7 us       323.7 us              325.5 us
ff_hot_wcs  0.017 us          2.88 us        0.36 us               2.72 us
=========== ================= ============== ===================== ==================

Over 10 mismatch samples at ss_cold the cut copy reached 25 nA 357 to 379 us after ``bias_en`` rose, and the bench
read ``failed`` = 0 in each (a scratch configuration that gave the startup row samples, schematic).

From the disable switches' rails kick is precharged, and the intact reference starts within the edge of
``bias_en``. From zero current with ``bias_en`` already high the branch does not act at tt and ss_cold. With vgp and
vgn held at their zero-current rails and kick left free, the operating point puts kick at 0.093 V at tt and
0.006 V at ss_cold, because the sense device leaks more than xkl, and at 1.07 V at ff_hot. The intact reference
then starts from core leakage, as the cut copy does.

Wide NMOS leaks too much for weak inversion
-------------------------------------------

The figures in this entry are from the schematic models; the runs that gave the single-device currents were not recorded.

The first core used 8 um by 2 um NMOS devices. An 8u/2u sg13_lv NMOS carries about 3 nA at zero gate voltage and 80 nA at 0.1 V at tt, so the pair ran near zero gate voltage, the degenerated side had a negative gate-source voltage at ff_hot, and the output current spread from 60 to 220 nA. The unit was changed to 1 um by 8 um, which puts the gates near 0.2 V and brought the spread down to 42 to 78 nA.
