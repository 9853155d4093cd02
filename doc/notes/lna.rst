Low-noise stage
===============

The stage is a fully differential capacitive-feedback amplifier with a gain of 25. Each side has 50 unit
cap_cmim cells of 0.4 pF as Cin (20 pF) and two units as Cf (0.8 pF), so the gain is a ratio of identical cells.
Two pseudo-resistors in series sit across each Cf, and one prbias drives all four gates. The feedback crosses
over (outn returns to the sump side, outp to the sumn side), which makes the stage non-inverting from inp − inn
to outp − outn. The Cf and pseudo-resistor ends that return to the outputs are the ports fbp and fbn, and the
common-mode control is opened between cmo (from lna_cmfb) and cmi (the trimmed folding sinks). The chain joins
fbp to outn, fbn to outp and cmo to cmi, and carries the 40 fF wire estimate of each output. The summing nodes
have no wire estimate, since they are inside the stage.

The input pair does not sit where the pseudo-resistors put it. Its thin oxide exchanges gate current with the
source, drain and channel, and each summing node settles where that current balances, while the pseudo-resistors
pass femtoamperes. The stage is therefore built around the balance level instead of fighting it.

- The output common mode follows the summing nodes once the stage is released, so the pseudo-resistors carry
  no common-mode current wherever the gate currents take the summing nodes.
- While fast-settle is high the outputs, and with them the summing nodes, are held at a settling level drawn
  from a circuit whose level falls from ss_cold to ff_hot as the balance level does.
- The input pair is small, so its gate conductance times the OTA offset (the differential current ΔI that the
  pseudo-resistors must carry) stays near the budget.

lna_ota
-------

A folded cascode with a PMOS input pair of 6 µm by 0.5 µm devices at 50 nA each, their wells on cms. All PMOS
mirrors are 1u/4u units of the 50 nA ib diode, and the folding sinks are stacks of 1u/10u fingers over a
three-high nb stack, so the mirror ratios hold at every corner.

========================= ============= ==================================================
Branch                    Current (nA)  Note
========================= ============= ==================================================
tail                      150           three units, 50 of it for the replica
input pair                50 + 50
replica of an input       50            its gate and well are cms, the summing-node common mode
replica follower          50            24/0.5 µm, holds the replica drain at the folding level
fixed folding sinks       100 + 100
trimmed folding sinks     50 + 50       nominal, 0 to 100 from the common-mode loop
top sources               100 + 100     four parallel pairs of series units per side
nb, vbn and vbp bias      125
========================= ============= ==================================================

The replica hangs from the tail beside the pair, at the pair's current density and with its drain held one
follower Vsg below cms, close to the folding level where the pair's drains sit. Its gate therefore sits one pair
Vsg below the tail, which is where the summing nodes are. The folding level is held near 0.19 V by a cascode
replica over a four-high triode stack. A lower level lowers the pair's balance level, but at 0.15 V the sinks were
at the edge of saturation at ff_hot and the loop gain fell (doc/failures/lna-folding-level.rst).

The summing nodes settle where the pair's source-overlap tunnelling, which Vsg sets, meets its drain-overlap
tunnelling, which the gate-to-drain voltage sets; the channel part is a few percent of either. The gate therefore
sits a little more than one Vsg above the folding node, and the tail about two Vsg above it. With the 4/0.5 µm
pair and its wells on the tail this left the tail 27 mV from vdda at ss_cold, where the tail source had lost its
output resistance (doc/failures/cmrr-ss-cold.rst). Two changes lower Vsg, and the balance level with it: the wells
sit on cms, forward-biased by one Vsg, and the pair is 6 µm wide. At 4 µm with the wells on cms the tail still
starved at ss_cold (77 mV), and every step in width raises the gate conductance and with it the differential
gate current ΔI, so the width stops at 6 µm (lna_op and the 30 mismatch samples at ff_hot for 4, 5, 6 and 8 µm,
schematic). The follower of the replica went from 1/1 µm to 6/0.5 µm, because with the lower cms its Vsg pushed the
replica's sink stack out of saturation at tt and ff_hot, and then to 24/0.5 µm, because at 6/0.5 µm the stack was
still close enough to the edge at ff_hot to let the common mode move current between the replica and the pair
(doc/failures/cmrr-ff-hot.rst).

The channel stays short, 0.5 µm, because the headroom needs a large W/L and the differential gate current grows
with the square root of W/L at a given area: the overlap conductance grows with W, the pair's offset falls with
the root of its area.

lna_cmfb
--------

Two PMOS pairs of 4/0.5 µm compare each output with vref at 25 nA per device, and the vref-side drains meet in the
cmo diode, which the trimmed sinks copy 1:1. vref is the settling level while fs is high and cms after the release,
through two transmission gates. The settling level is a PMOS of 0.3/0.5 µm with its well on its gate, as the pair's
wells sit on cms, over an NMOS diode of 0.7/4 µm at 25 nA. lna_tran releases the summing nodes at 0.466, 0.595 and
0.307 V at tt, ss_cold and ff_hot, against dc levels of 0.463, 0.542 (or 0.619, below) and 0.328 V in lna_op
(schematic), and they move by 2 mV in the 50 ms after the release.

Ports
-----

========= =====================================================================================
Cell      Ports
========= =====================================================================================
lna_ota   vdda vss inp inn outp outn cmi cms ib (iref sinks 50 nA from ib)
lna_cmfb  vdda vss outp outn cmo cms fs vref ib (iref sinks 25 nA from ib)
lna       vdda vss inp inn outp outn fbp fbn cmo cmi fs ib_ota ib_cm ib_pr
          (50 nA, 25 nA and 5 nA sunk from the three ib pins; fbp to outn, fbn to outp and cmo to
          cmi are joined in the level above)
========= =====================================================================================

Layout
------

.. image:: ../lna_layout.png

layout/lna.py draws the stage from the kit's PCells and writes build/gds/lna.gds (`make layout`), and
`make layout-png` renders doc/lna_layout.png from that file. The script reads the five schematic decks, so every
transistor is drawn with the schematic's w, l and ng, and it stops if the capacitors of lna.spice differ from the
array. The stage measures 574.8 µm by 261.4 µm.

The capacitors form one array of 13 by 8 units inside a ring of 42 dummy units, at a pitch of 18.8 µm. Each half
row belongs to one side. The left halves run p n n p p n n p from the bottom and the right halves the other way
round, so both sides share one centroid in both directions and meet their own units, the other side's units and
the dummy ring along equally many edges. The four Cf units sit in the centre column, which holds from the bottom
Cin n, Cf p, Cf n, Cin p, Cin p, Cf n, Cf p and Cin n. Each Cf unit then has one Cf unit and one Cin unit of the
other side beside it, and the Cf units of both sides share the array's centroid. The column's Cin units join
whichever half row carries their side.
The Cin top plates of each half row are joined on TopMetal2 and meet two TopMetal1 spines on each side of the
array, sump inside and sumn outside on the left and the reverse on the right, so each summing node has one inner
and one outer spine of the same length. The bottom plates of each half row are joined on Metal4 and meet the inp
(Metal3) and inn (Metal4) spines on the left, 20.5 and 23 µm clear of the array, and the right half's line passes
under the left half. The Cf plates leave the centre column on TopMetal2 (top) and Metal3 (bottom), fbp and sump
3 and 5 µm left of the column's axis and fbn and sumn as far right of it, and all four lines run the column's full
height, so each passes over the same input units. Each dummy has its two plates joined
through a TopVia1 tab on the outer side of the ring and is otherwise left floating, so LVS drops it.

The transistors stand in two rows on either side of a routing channel that holds one Metal4 track per net. Each
source and drain is gathered on a Metal2 bar beside its device, and every terminal drops straight to its track on
Metal3. The upper row's drops sit on a 1.2 µm grid and the lower row's half a step over, so the two rows never
meet. The array's nets come down to the channel on Metal5. The summing nodes take the two tracks below the vdda
track at the top of the channel, over one common length, with a shield track on vdda below them. The outputs
follow in the order outp, fbn, fbp, outn, so each output lies beside the feedback port that the level above joins to
it, and a second vdda shield closes the group. Each shield runs the length of the tracks beside it and joins the
vdda track on Metal3 beyond their ends. cmo and cmi are kept apart, since the common-mode loop is measured broken
between them.

================== ======================================================================================
Group              Arrangement
================== ======================================================================================
input pair         xm1 and xm2 drawn as two halves of 3 µm each, in one row as dummy A B B A dummy
cmfb pairs         xma1 with xma2 and xmb1 with xmb2, as halves of 2 µm, A B B A in each well
folding sinks      each of xmsp1 to xmsp3 and xmsn1 to xmsn3 as two halves of 2 µm (ng 2), p n n p at each
                   level of the stack
trimmed sinks      xmcp and xmcn as halves of 1 µm, p n n p
pseudo-resistors   xrp2 and xrp1 to the left of the input pair, xrn1 and xrn2 mirrored to its right
================== ======================================================================================

Each group of PMOS devices has its own n-well, 2 µm or more from the next, with an ntap strip along its far
side, and each NMOS group has a ptap strip there. The dummies of the input pair have gate, source and drain on
cms.

============== ==================================================================
Well           Devices
============== ==================================================================
cms            input pair, its dummies, replica xmr and follower xmrf
xrp1.mid ...   one well for each pseudores instance, on its own mid node
sa, sb         the two cmfb pairs
nx             xmpp
gate           xpf of prbias, whose well is its source
vdda           every other PMOS device
============== ==================================================================

The script measures two rules on the shapes it drew and prints them at the end of its run. The signoff run
remains the judge of both.

=================================================================== ========= ======
Measured on this layout                                             Value     Rule
=================================================================== ========= ======
LU.b, farthest N+ outside an n-well from a substrate tie            3.45 µm   20 µm
space beside Metal1 wider than 0.3 µm                               0.86 µm   0.22 µm
space beside Metal2 to Metal5 wider than 0.39 µm over 1 µm of run   0.30 µm   0.24 µm
space beside Metal5 wider and running more than 10 µm (array)       1.27 µm   0.6 µm
TopMetal2 wider than 5 µm                                           none
=================================================================== ========= ======

The whole `signoff run signoff/lna.toml` on this layout finds no DRC violation, matches 186 devices and the 14
ports, and extracts 3553 fF of wiring capacitance. In that extracted netlist each summing node carries about 475 fF
of wiring, cmo and cmi are coupled by 0.9 fF, and outp and outn carry 145.6 and 144.8 fF, of which 78.4 and 77.4 fF
go to nets that do not follow the common mode. The same run reads a
common-mode phase margin (pm_lna_cm) of 86.5°, 88.7° and 90.4° at ff_hot, tt and ss_cold against 55°, with the
40 fF output estimates taken out of lna_loop, since the drawn outputs carry their own wiring. The lna_loop bench's
operating point converges there only through ngspice's transient fallback.

The summing nodes follow the input common mode, so any difference between their capacitances to a net that does
not follow it turns common mode into a differential charge on Cf. 3 fF of difference is about −76 dB referred to
the input. Their wiring is therefore drawn as a mirrored pair, in the halves of the array, in the spines and in the
two tracks side by side between vdda and its shield in the channel. `make wiring` extracts the stage
(`signoff extract signoff/lna.toml lna`) and runs layout/wiring.py, which prints each summing node's capacitance to
every neighbour beside its mirror and fails if a mirrored pair, or the total to the nets that do not follow the
common mode, differs by more than 3 fF. It counts every net as not following except the summing nodes, inp, inn,
outp, outn, fbp, fbn, cms, vref, xota_tail and the dummy plates, so the pseudo-resistor nodes count as fixed. On
this layout it reads (extracted layout, fF):

=========================================== ======= ======= ==========
Capacitance of the summing node to          sump    sumn    Difference
=========================================== ======= ======= ==========
every net                                   474.5   474.8
nets that do not follow the common mode     161.8   161.9   −0.02
vss                                         93.3    93.3    0.03
vdda                                        64.2    63.9    0.3
its own input (inp, inn)                    89.9    87.5    2.4
the other input                             12.8    14.7    −1.9
its own feedback port (fbp, fbn)            9.1     8.6     0.5
the other feedback port                     7.7     7.2     0.5
its own device's drain (foldn, foldp)       0.24    0.41    −0.17
xota_tail                                   0.68    0.74    −0.06
the dummy plates                            40.7    42.7
the other summing node                      149.7   149.7
=========================================== ======= ======= ==========

No other mirrored pair differs by more than 0.4 fF. The feedback ports matter most, because the difference between
a summing node's capacitance to its own port and to the other port adds to its side's Cf. On the earlier centre
column, with the Cf units of the n side next to Cin units of their own side, that difference was −1.96 fF against
+0.05 fF now, and it made aout drift in the chain (doc/failures/lna-drawn-chain-drift.rst). The input pairs'
differences add to Cin, where 2 fF is 0.01 %. Before the mirroring, sump had 99.9 fF to vss
and 35.8 fF to vdda and sumn 174.7 fF to vss, 44.8 fF more to fixed nets in all. The pair's side-by-side tracks
raise the coupling between the summing nodes from 68 to 150 fF, which adds less than 1 % to the 20.8 pF of Cin and
Cf on each side.

The layout fault ``lna_cin_via`` in signoff/lna.toml leaves out the TopVia2 of one Cin unit on the sump side, so
that unit's top plate floats. lvs refuses it (5 cap_cmim groups in the layout against 4 in the schematic, one
unmatched net), while drc still passes.

Drawn stage in the chain
------------------------

Magic numbers the devices it extracts and draws split devices as several, while the benches probe the stage by its
schematic names (the input pair in the noise bench, the Cin units' inner nodes in the wake-up state, every device
in lna_op). `make extracted` therefore runs `signoff extract signoff/lna.toml lna` and python/sukfe/extracted.py,
which assigns each drawn device to the schematic device whose nets it shares and joins the pieces of one schematic
device into one instance, as lvs merges them (widths, fingers and junction areas added, the extraction's
pre_layout=0 kept). The result, build/extracted/lna_named.spice, is the ``extracted`` netlist of a configuration
that lists lna as a drawn cell, and signoff checks it against the schematic as it checks its own extraction. Devices
keep the schematic's dotted paths (xota.xm1), and nets the x_n form of signoff's extraction (xota_tail), because
signoff rewrites a deck's node probes into a drawn cell that way and leaves device probes alone. Joining the halves
keeps the simulated mismatch of each device at the spread of its whole area.

The chain configurations still simulate the schematic of the stage, because the chain lost two rows with the drawn
stage. With every chain configuration listing lna as a drawn cell and the 40 fF output estimates removed, the whole
CI (`bash .ci/run` on a fresh clone of commit 1748e00, exit 2 after 23 min 11 s) read, with the low-noise stage
extracted:

========================= ================================ ======================================
Row                       drawn stage                      schematic, CI run of 6a6ff78
========================= ================================ ======================================
gain                      45.47 dB (ff_hot)                45.54 dB
band_low                  0.088 Hz                         0.117 Hz
band_high                 187.5 Hz                         188 Hz
noise                     58.0 uVrms (ff_hot)              57.7 uVrms
cmrr, 30 samples at tt    66.92 dB                         66.96 dB
wake                      7.06 mV                          6.45 mV
pm_lna_cm                 85.6°                            88.9°
detect_typical            1 error at tt                    0
detect                    2 errors at ss_cold              0
========================= ================================ ======================================

Every other row was met as before. The detection errors come from a drift of aout over the record. Taken as the median
of aout in 40 ms windows, aout fell from 2 mV below vcm at 20 ms to 120 mV below it at 0.5 s at tt, so the second
R-wave stayed under the threshold, and rose to 93 mV above vcm by 0.5 s at ss_cold, so qrs stayed high from 0.33 s.

The centre column of the capacitor array first gave the two halves effective feedback capacitances 2 fF apart,
and it was rearranged (doc/failures/lna-drawn-chain-drift.rst). An intermediate version read 0 detection errors at
tt and 2 at ss_cold (`signoff sim signoff/sukfe.toml detect --corner tt,ss_cold` with lna listed as a drawn cell,
extracted layout). The final one, whose feedback capacitances match within 0.07 fF, reads 2 errors at ss_cold,
where aout rises to 93 mV above vcm from 0.4 to 0.5 s, and its aout drifts to +59 mV over the same window at tt in
the drift bench below, so matching the feedback capacitance did not end the drift. The drift bench (benches/blocks/drift.toml, the chain from power-down with the ECG record
and the strobe stopped after 50 ms, run to 0.5 s) shows the cause at ss_cold. At ss_cold the summing nodes creep
upward at about 40 mV/s through the whole record on the schematic and on the drawn stage alike, and the low-noise
output difference, averaged from 0.4 to 0.5 s, reads:

=================================================================== ===================
Netlist at ss_cold                                                  output difference
=================================================================== ===================
schematic                                                           −0.02 mV
schematic, three mismatch samples                                   +47.5 to +60.5 mV
drawn stage                                                         +14.2 mV
drawn stage, pseudo-resistor nodes' wiring of the n side mirrored   +11.4 mV
drawn stage, pseudo-resistor nodes' wiring of the p side mirrored   −10.1 mV
drawn stage without the summing nodes' wiring but to inputs and      +13.6 mV
supplies
drawn stage without the wiring between the output ports and other    +11.6 mV
nets
=================================================================== ===================

Each change to the wiring moves the figure by about as much as the figure itself, and both mirrored copies, which
leave no difference on the pseudo-resistor nodes, land on opposite sides. The drift is therefore not one
asymmetry of the drawing. It is the stage's sensitivity to femtoampere differences between its summing nodes at
ss_cold, where the pseudo-resistors carry too little to hold the outputs (``lna-mismatch``), and the kit's
mismatch gives the schematic a larger difference than the drawing does. Until that is mended, the chain
configurations keep the schematic of the stage, and ``lna-layout`` stays in signoff/pending. With the summing nodes' wiring mirrored, cmrr on the drawn stage reads at least 66.92, 62.85 and 62.11 dB
with 30 samples at tt, ss_cold and ff_hot (`signoff sim signoff/sukfe.toml cmrr --corner tt,ss_cold,ff_hot
--samples 30` with the drawn stage listed, commit 87872fc). Before the mirroring the same command at tt read 58.15
to 64.80 dB, 12 of 30 samples under 60 dB (commit 9315c49 on the first layout), which is the 40 fF of difference
above at work.

The 30 mismatch samples of the stage's own bench were run on the drawn stage as well
(`signoff sim benches/blocks/lna_mismatch_drawn.toml lna_op --corner ff_hot --samples 30`, extracted layout). Its
plain op found the stage's upper dc solution in every sample, with the summing nodes at 0.661 V, the outputs 65 to
105 mV above them, and 2.1 to 2.3 pA through each pseudo-resistor, where the schematic's samples sat near 0.33 V
with one sample on that solution. The lower corner moves with the solution and not with the layout:

=============================================== ==================== ====================
Figure, 30 samples at ff_hot                    schematic            drawn
=============================================== ==================== ====================
summing nodes at dc (V)                         0.31 to 0.79         0.661 to 0.662
lower corner at dc (Hz)                         0.087 to 0.386       0.196 to 6.03
samples with the lower corner above 0.1 Hz      19                   30
ΔI, difference of the two sides at dc (fA)      σ 35, −100 to +113   σ 26, −50 to +57
least saturation margin at dc (mV)              −75 to 40            13 to 33
=============================================== ==================== ====================

The same happens at tt, where the drawn stage's samples all sit at 0.602 V and the schematic's spread from 0.439 to
0.603 V, and it stays when the drawn devices are given the schematic's fingers and junction areas, so the drawn devices'
sizes do not pick the solution. What does is not found. The two solutions are the ones of
``lna-dc-chain``, and the chain's benches, whose transient op starts from the released state, sit on the lower one
(summing nodes at 0.316 to 0.354 V at ff_hot in the cmrr samples above).

Operating point and release
---------------------------

Figures from the block benches of benches/blocks/lna.toml on the schematic, on the build of commit dcf8903 and on
the present stage (`signoff sim benches/blocks/lna.toml lna_op lna_tran lna_ac --corner C`). lna_op is the
released stage at its dc operating point (a plain op) with 4 pF of bandpass input per side. lna_tran starts from
the held state (sump 600 mV above its earlier level, electrodes settled) and releases fast-settle at 2.5 ms. Gate
currents are per input device. The gross current is the sum of the magnitudes of the source-overlap,
drain-overlap and channel parts, and the pseudo-resistor current is the net current that leaves the summing node
into its pseudo-resistor, which at dc is the input device's net gate current. The saturation margin is the least
of the magnitude of vds less PSP's vdss over the 27 devices and stacks of lna_ota and lna_cmfb that must be saturated (lna_op
names them; diodes, the triode stack and the switches are left out).

=========================================== ======= ======= ======= ======= ======= =======
Figure                                      dcf8903                 present
------------------------------------------- ----------------------- -----------------------
\                                           tt      ss_cold ff_hot  tt      ss_cold ff_hot
=========================================== ======= ======= ======= ======= ======= =======
gross gate current (pA)                     1.05    0.29    3.25    1.09    0.30    3.59
pseudo-resistor current (fA)                88      63      164     24      −8      121
summing node at dc (V)                      0.605   0.749   0.421   0.463   0.542   0.328
output common mode at dc (V)                0.607   0.663   0.426   0.467   0.545   0.335
tail headroom at dc (mV)                    328     27      726     526     265     861
least saturation margin at dc (mV)          49      −84     42      49      53      25
lower corner at dc (Hz)                     0.009   0.002   0.069   0.012   0.002   0.094
upper corner at dc (Hz)                     1914    586     1887    1915    1899    1879
gain at 10 Hz (dB)                          27.77   27.63   27.67   27.73   27.76   27.61
summing node at release (V)                 0.509   0.644   0.337   0.466   0.595   0.307
summing node 10 ms after release (V)        0.510   0.645   0.339   0.467   0.596   0.308
summing node 50 ms after release (V)        0.511   0.647   0.341   0.468   0.597   0.310
output ramp, 1 to 50 ms after release (mV)  −0.023  0.036   −0.026  −0.022  0.033   −0.031
=========================================== ======= ======= ======= ======= ======= =======

The first build's stage (80/1 µm pair, output common mode referred to vdda), on the same benches, with the summing
nodes held at vdd − 0.54 V instead of the reversed charge and no electrode model in lna_tran:

=========================================== ======= ======= =======
Figure                                      tt      ss_cold ff_hot
=========================================== ======= ======= =======
gross gate current (pA)                     17.8    5.38    55.7
pseudo-resistor current (fA)                6.8     12.9    315
summing node at dc (V)                      0.548   0.663   0.406
output common mode at dc (V)                0.667   0.464   0.871
lower corner at dc (Hz)                     0.32    0.11    1.19
gain at 10 Hz (dB)                          27.83   27.82   27.79
summing node at release (V)                 0.666   0.473   0.867
summing node 1 ms after release (V)         0.667   0.474   0.862
summing node 10 ms after release (V)        0.663   0.475   0.797
summing node 50 ms after release (V)        0.649   0.478   0.623
output ramp, 1 to 50 ms after release (mV)  0.003   −0.017  0.002
=========================================== ======= ======= =======

At the crossings (`signoff sim benches/blocks/crossings.toml lna_op lna_ac --corner C`, schematic) the tail
keeps 265 mV at ss_cold_bcs, 622 mV at ff_hot_1v08 and 861 mV at ff_hot_wcs, with saturation margins of 53, 26
and 25 mV and upper corners of 2316, 1871 and 1541 Hz; the build of dcf8903 read 27, 487 and 726 mV of tail and
−84, 40 and 42 mV of margin there. The block bench feeds ideal bias currents, so the passives of a crossing move
only the load capacitors.

At ss_cold the stage has two dc solutions. lna_op finds the summing nodes at 0.542 V from most starting points,
and at 0.619 V, with 34 fA in each pseudo-resistor and the tail 189 mV from vdda, when Newton starts from 0.55 V
(`.nodeset` on both summing nodes from 0.45 to 0.75 V in a copy of lna_op). After a release at 0.595 V the summing
nodes rise by 2 mV in 50 ms, towards the upper one. Both keep the tail more than 100 mV from vdda.

The chain's small-signal benches cannot find the chain's own dc point: Newton fails on the pseudo-resistor nodes.
They release each stage from fast-settle during a transient op, the low-noise stage after 1.5 ms and the later
stages after 2.5 ms, and linearise 10.5 ms (ac, noise) or 5.5 ms (cmrr) after the low-noise release. The summing
nodes leave fast-settle at the settling level, 3 mV from the stage's dc level at tt, 21 mV at ff_hot and between
the two dc solutions at ss_cold, so the chain is linearised within a few tens of millivolts of its dc point, and
each bench prints the summing-node level and the tail headroom that it linearised at. In the first build's bench
the low-noise stage was released after 0.4 ms, before its bias and common-mode loop had settled: the summing nodes
then sat 145 mV above the settling level at tt (doc/failures/small-signal-op.rst).

Mismatch
--------

30 fixed-seed samples at ff_hot, schematic:
`signoff sim benches/blocks/lna_mismatch.toml lna_op --corner ff_hot --samples 30` (a configuration of the
project's own outside signoff/, with its row on the lower corner at 0.1 Hz). The first two columns are the first
build and the build of dcf8903, whose output ramp came from lna_tran as well. The last two are the build of
6a6ff78 and the present one (commit 1f05ae1, the wider replica follower).

=============================================== ================ ==================== ==================== ====================
Figure                                          first build      dcf8903              6a6ff78              present
=============================================== ================ ==================== ==================== ====================
lower corner at dc (Hz)                         1.16 to 7.08     0.065 to 0.52        0.087 to 0.383       0.087 to 0.386
samples with the lower corner above 0.1 Hz      30               10                   21                   19
pseudo-resistor current (pA, largest)           72               2.2                  5.4 (sample 2)       5.5
ΔI, difference of the two sides at dc (fA)      not printed      σ 25, −84 to +50     σ 29, −100 to +44    σ 35, −100 to +113
gain at 10 Hz (dB)                              −34.1 to 27.8    27.28 to 27.73       26.16 to 27.75       26.10 to 27.75
least saturation margin at dc (mV)              not printed      not printed          −74 to 37            −75 to 40
output ramp, 1 to 50 ms after release (mV)      not run          σ 6.6, −18.4 to 10.7 not run              not run
=============================================== ================ ==================== ==================== ====================

ΔI stays above its 18 fA budget and the lower corner above 0.1 Hz in 19 of 30 samples. The wider follower moves
no device of the pair, but each sample's dc point lies where the gate currents balance, and it moved with it. Sizing does not move it:
over pair widths of 4 to 8 µm with the wells on cms σ(ΔI) read 21 to 34 fA (30 samples each, same command on
copies of the stage), against 25 fA for the 4 µm pair on its tail, because the overlaps that carry the gate current see only
0.14 to 0.25 V at ff_hot, so less oxide voltage on the source side gains little, and the drain side is set by the
balance. The outputs also sit up to 40 mV from the summing nodes in the worst samples (sample 7: output common mode
0.376 V, cms 0.342 V, summing nodes 0.336 V), the offset of the common-mode loop, and the pseudo-resistors conduct
on it at 70 °C. In about half of the samples the output common mode, which equals the summing nodes' 0.33 V at
ff_hot, leaves the nmos cascodes below PSP's vdss by up to 74 mV; nominally they keep 25 mV. Sample 2 found the
stage's upper dc solution, with the summing nodes at 0.789 V and 5.4 pA in each pseudo-resistor. These stand in
signoff/pending (``lna-mismatch``).

The transient ramp is not a measure of ΔI at this level. On sample 13 the summing-node charge over 10 to 50 ms,
from the node voltages and the capacitances, calls for 0.69 and 0.91 pA, while the pair's gate and the
pseudo-resistor terminal carry 0.371 and 0.377 pA (measured through 0 V sources in a copy of the deck). The
difference is the same at reltol 1e-5 and 1e-6, and the ramp itself changes with the integration method (gear,
trap and backward Euler gave −14.3, 10.0 and 3.8 mV), so the ramp of a few millivolts comes from the solution,
not from the devices. ΔI is therefore taken from the device currents at
the operating point; σ 25 fA would ramp the outputs by about 1.5 mV over the wake window.

The wake bench of the chain was run at ff_hot with three mismatch seeds (7, 2 and 24, the seeds of the three
worst samples above) from copies of the signoff deck with the kit's mismatch libraries. The chain draws its
devices in another order, so these are other device draws of the same seeds.
The largest distance of aout from vcm from 4 to 50 ms was 31.0, 54.0 and 9.4 mV, each at the end of the window
on a steady ramp, against 6.8 mV for the nominal ff_hot run. Two of three miss the 20 mV row. A ramp of aout of
1 mV/ms is about 100 fA at the low-noise summing nodes, referred through the gain of 8 after the stage and Cf,
which lies within both the ΔI of the worst samples and the
solver's charge error above, so these runs do not separate the two. They stand in signoff/pending
(``lna-mismatch``).

The same three seeds were run again on the build of commit 438bb77 (copies of its CI wake deck at ff_hot with the
kit's mismatch libraries, schematic), whose vdda clamp and comparator capacitor shift the chain's device draws
once more. They read 26.4, 35.8 and 27.3 mV, all three over the 20 mV row.

Wake-up followed to 4 s
-----------------------

benches/blocks/wake_long.sp is the wake deck with the strobe stopped after 50 ms and the run followed to 4 s with
steps of at most 100 µs (power-down state, 300 mV electrode offset, no ECG). At ff_hot on nominal devices
(`signoff sim benches/blocks/wake_long.toml wake_long --corner ff_hot`, schematic) aout stays within 6.46 mV of vcm
from 4 ms to 4 s and reads 1.37 mV at 4 s, since the bandpass stage's drift is mended
(doc/failures/bandpass-drift-ff-hot.rst). With six mismatch samples (the same command with `--samples 6`) the
largest distance of aout from vcm from 4 ms to 4 s reads 304, 317, 384, 392, 471 and 503 mV against 20 mV, the low-noise
outputs are 0.11 to 0.32 V apart at 4 s, and aout is already 14 to 68 mV from vcm at 50 ms. This is ΔI of the
previous section ramping the outputs at ΔI/Cf until the pseudo-resistors carry it, and it stays open as
``lna-mismatch``. These figures are from the build of 6a6ff78. On the build of 388bb29 (wider replica follower,
gain stage's switched half on vcm) the same commands read 6.48 mV nominal and 304 to 503 mV over the six samples,
with the low-noise outputs up to 0.32 V apart at 4 s.

The transient figures at femtoampere nodes carry a solver error as well. lna_tran at ss_cold has the summing
nodes rising by 2 mV in 50 ms, which calls for about 0.8 pA into 20 pF, more than the 0.3 pA of gross gate current,
and a copy of the chain's ac bench with its transient op run to 5 s at ss_cold (10 µs steps) ended with the
summing nodes at 0.830 V, the tail 24 mV from vdda and the upper corner at 152 Hz, far from both dc solutions of
lna_op. ngspice's default abstol of 1 pA is larger than these currents; runs of lna_tran with abstol at 1e-16 did
not finish in 15 minutes against 5 s. Where the chain itself settles at ss_cold after seconds is therefore not
known, and stands in signoff/pending (``lna-dc-chain``).

Common mode at 50 Hz
--------------------

The outputs' common mode still follows the summing nodes at every frequency. A low-pass on vref would need a node
held through a pseudo-resistor, and that node carries the gate tunnelling of the common-mode loop's reference pair,
about a picoampere at ff_hot, which a pseudo-resistor carries only with some 100 mV across it. It is not built
(``lna-cm-lowpass``). The measured cmrr follows from other causes. At ss_cold the tail at the edge of saturation
turned common mode into a differential signal (doc/failures/cmrr-ss-cold.rst), which the headroom mends. At
ff_hot the replica's sink stack near the edge of saturation let the common mode move current between the replica
and the pair, which the trimmed sinks took up and their mismatch turned into a differential signal
(doc/failures/cmrr-ff-hot.rst), which the wider follower mends. `signoff sim signoff/sukfe.toml cmrr --corner
tt,ss_cold,ff_hot --samples 30` (schematic, build of commit 1f05ae1) reads at least 67.15, 62.91 and 62.27 dB,
every sample met.

Noise
-----

The input noise is set by the pair's flicker, not by its gate current. Three attempts were made on the 4/0.5 µm
pair, each with its own lever, and recorded at every corner with the block bench (`signoff sim
benches/blocks/lna.toml lna_noise --corner C` on a copy of the tree with the change), uVrms over 0.5 to 150 Hz,
schematic. The block bench linearises at the dc operating point, which for the 4/0.5 µm pair at ss_cold had the
tail near the edge of saturation, so its ss_cold total carried 70 uVrms of load-device noise that the chain bench
of the time did not show. The present stage was sized for the headroom and is listed last.

================================================ ====== ======= ====== ============================
Attempt                                          tt     ss_cold ff_hot shares at ff_hot
================================================ ====== ======= ====== ============================
first build, 80/1 µm pair, Cin 10 pF             77     40      156    gate current 147
chosen, 4/0.5 µm pair, Cin 20 pF                 62.3   89.8    67.1   flicker 59, gate 18, rest 26
1: pair at four times the area (16/0.5 µm)       40.3   37.0    50.1   flicker 31, gate 30, rest 26
2: Cin back to 10 pF (Cf 0.4 pF)                 64.3   90.4    74.9   flicker 60, gate 36, rest 26
3: pair wells on cms, less oxide voltage         62.4   61.8    69.0   flicker 59, gate 21, rest 28
present: 6/0.5 µm pair, wells on cms             53.4   51.5    58.6   flicker 49, gate 19, rest 26
================================================ ====== ======= ====== ============================

Attempt 1 halves the flicker, but the gate conductance grows with the width and the lower corner at ff_hot rises
to 0.23 Hz nominal and 0.22 to 1.18 Hz over the 30 samples, so the pair stays at 4/0.5 µm. Attempt 2 shows what the
larger Cin buys: the gate-current shot noise halves from 36 to 18 uVrms at ff_hot. Attempt 3 forward-biases the
pair's wells by one Vsg, which cuts the gross gate current at tt from 1.05 to 0.83 pA, but the flicker is
unchanged and the total does not move. No attempt comes near 5 uVrms: flicker of a pair small enough for the
operating point is some 30 to 60 uVrms, and the load devices of the folded cascode add about 25 uVrms. The row
stands as out of reach in the lock with these three attempts. The present pair, 1.5 times wider for the headroom,
takes the flicker from 59 to 49 uVrms at ff_hot, and the tail's recovery at ss_cold removes the load-device noise
there; the chain's own noise bench reads the figures in the README.
