Current reference
=================

iref is a beta-multiplier. A 1:1 PMOS mirror sits over an 8:1 NMOS pair, and 2 Mohm of rppd degenerates the wide side, so the core current is n·UT·ln 8 / R. A start-up node (kick) is pulled up by a long PMOS stack that carries a few tens of nanoamperes whether or not the core runs. While kick is high and `bias_en` is high it pulls the PMOS gate down, and once the core runs an NMOS sense device of five core units out-sinks the stack and holds kick low. Outputs are NMOS sinks of 1, 1/2 and about 1/7 of the core unit.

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
                                                           kick held high by the pull-up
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
ff_hot      78.1
ff_hot_1v08 71.6
ss_cold_bcs 51.7
ff_hot_wcs  65.0
=========== ======

One corner of the bench takes 9.0 to 10.5 s of CPU on one thread (ngspice alone on the decks that signoff sim
wrote, with one other run sharing the machine). The thirty devices of each copy's pull-up more than double the
3.7 s that the deck took at ss_cold with the leakage pull-up on the same machine.

Start-up pull-up
----------------

The start-up branch has to act from the zero-current state with ``bias_en`` already high, as after a dip of vdda,
and not only on the edge of ``bias_en``. At zero current vgn sits at vss and the sense device leaks, so kick needs
a pull-up that carries a real current and that the running sense out-sinks at every corner. It is a stack of
thirty 0.15 um by 10 um PMOS in series from vdda to kick with their gates on vss. With ``bias_en`` low vgn is held
at vss and the sense is off, so the same stack precharges kick, and xst2 keeps xst1 from pulling vgp down against
the disable switch.

=================== ================================== ========================================
Device              Size                               Reason
=================== ================================== ========================================
xpull1 to xpull30   0.15 um by 10 um, in series        tens of nA at a full gate voltage
xks                 5 um by 8 um, five core units      out-sinks the stack more than tenfold
xst1, xst2          0.5 um by 1 um                     unchanged, xst1's leakage sets part of
                                                       the ff_hot current
=================== ================================== ========================================

Each device of the stack sits in its own well on its source. With all thirty wells on vdda the netlist met the
startup row at every corner and crossing, but in 30 fixed-seed mismatch samples at each of tt, ss_cold and ff_hot
five runs stopped with a timestep too small. Three stopped at ss_cold about 37 us into the supply ramp of the first
run, as the start-up acted, and two at ff_hot within the first 35 ns of the uic start, where the netlist with the
leakage pull-up ran all 90 (a scratch configuration that gave the startup row samples, ``--samples 30 --seed 2``,
schematic). With the wells on the sources all 90 ran. What in the model stops those runs is not found, so the wells
are a workaround for the simulator and not a need of the circuit.

The gates go to vss and not to vgn. The stack holds 45 um² of oxide at about a volt, which tunnels nanoamperes, and
on vgn that current adds to the core branch. In operating points of scratch copies with a 40-device stack and a
sense of one core unit (schematic), the gates on vgn raised the core current by 3.2 % at tt and 10.7 % at ff_hot,
against 0.3 % and 3.6 % with the gates on vss. The rest on vss came from kick, which the one-unit sense held only
at 15 mV.

The sense has five core units so that it holds kick within a few millivolts of vss while the core runs. xst1 is
0.5 um by 1 um and leaks from vgp at ff_hot, more with every millivolt on kick, and that leakage is part of the
ff_hot core current. With xst1 and xst2 both 4 um long a copy read 73.7 nA at ff_hot in place of 77.9 nA (the
startup deck by ngspice alone, with the stack's wells on vdda, schematic), so xst1 keeps its size.

The operating points below come from the cells of the decks that signoff sim wrote, with a 0 V probe at the top of
the stack (ngspice alone, schematic). A 1 ms transient of the same deck read the same pull-up currents. The running
pull-up current is the extra current of the branch, and iref's own current is what vdda supplies with the sinks'
outputs on a separate source, against 0.20 uA at tt in the budget.

=========== ============ =========== ============= ================ =============
Corner      pull-up,     kick,       kick at zero  pull-up with     iref's own
            running (nA) running     current       bias_en low (nA) current (nA)
=========== ============ =========== ============= ================ =============
tt          23.3         3.2 mV      1.15 V        3.8              101.6
ss_cold     15.1         2.1 mV      1.07 V        0.75             76.5
ff_hot      32.2         3.9 mV      0.99 V        18.8             149.4
=========== ============ =========== ============= ================ =============

With the leakage pull-up iref's own current was 78.4, 61.4 and 121.7 nA in the same operating points. With
``bias_en`` low the pull-up draws only the tunnelling of its gates and what the sense leaks. The supply bench at tt
read 1.2055 uA active against 1.1820 uA with the leakage pull-up, and 1.641 nA asleep with either
(``signoff sim signoff/sukfe.toml supply --corner tt``, schematic). The sleep bench at ff_hot read 43.58 nA in all
with either, since the header cuts vdda in power-down (``signoff sim benches/blocks/sleep.toml sleep --corner
ff_hot``, schematic).

Start-up times
--------------

The table gives the time from release to 25 nA in the 50 nA sink, from the decks that signoff sim wrote for the
startup runs above, run by ngspice alone with a crossing measure added (schematic). The switches columns are x6 of
the first run, released by ``bias_en`` with vdda settled. The zero-current columns are x5 of the second run, with vgp
at vdda, vgn at vss and kick discharged while ``bias_en`` is high. The cut columns are a copy with the planted fault
``iref_startup_cut`` applied (the gate of xst1 on vss).

=========== ================= ============== ===================== ==================
Corner      switches, intact  switches, cut  zero current, intact  zero current, cut
=========== ================= ============== ===================== ==================
tt          0.020 us          30.4 us        0.18 us               22.5 us
ss_cold     0.024 us          374.9 us       0.27 us               250.5 us
ff_hot      0.021 us          3.23 us        0.16 us               2.93 us
ff_hot_1v08 0.027 us          3.47 us        0.25 us               3.21 us
ss_cold_bcs 0.024 us          373.7 us       0.27 us               249.3 us
ff_hot_wcs  0.021 us          3.49 us        0.16 us               3.17 us
=========== ================= ============== ===================== ==================

The intact reference starts within 0.3 us from both held states of the table. In 30 fixed-seed mismatch samples at
each of tt, ss_cold and ff_hot the bench read ``failed`` = 0 in every run, and at ss_cold x6 reached 25 nA after
0.023 to 0.024 us and x5 after 0.26 to 0.27 us (a scratch configuration that gave the startup row samples,
``--samples 30 --seed 2``, schematic).

The cut copy still starts from core leakage before the bias step ends, so the bench reads ``failed`` = 0 at every
corner and crossing on it (``signoff sim signoff/sukfe.toml startup`` and ``benches/blocks/crossings.toml startup``
on a patched copy, schematic), and signoff's faults check on a scratch configuration holding only the startup row
and the two iref faults reported ``iref_startup_cut`` as not caught and ``iref_sense_drain`` as caught. Over 10
mismatch samples at ss_cold the cut copy reached 25 nA 359 to 391 us after ``bias_en`` rose, and the bench read
``failed`` = 0 in each (the same scratch configuration with ``--samples 10``, schematic).

Wide NMOS leaks too much for weak inversion
-------------------------------------------

The figures in this entry are from the schematic models; the runs that gave the single-device currents were not recorded.

The first core used 8 um by 2 um NMOS devices. An 8u/2u sg13_lv NMOS carries about 3 nA at zero gate voltage and 80 nA at 0.1 V at tt, so the pair ran near zero gate voltage, the degenerated side had a negative gate-source voltage at ff_hot, and the output current spread from 60 to 220 nA. The unit was changed to 1 um by 8 um, which puts the gates near 0.2 V and brought the spread down to 42 to 78 nA.
