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

A folded cascode with a PMOS input pair of 4 µm by 0.5 µm devices at 50 nA each. All PMOS mirrors are 1u/4u
units of the 50 nA ib diode, and the folding sinks are stacks of 1u/10u fingers over a three-high nb stack, so
the mirror ratios hold at every corner.

========================= ============= ==================================================
Branch                    Current (nA)  Note
========================= ============= ==================================================
tail                      150           three units, 50 of it for the replica
input pair                50 + 50
replica of an input       50            its gate is cms, the summing-node common mode
replica follower          50            holds the replica drain near the folding level
fixed folding sinks       100 + 100
trimmed folding sinks     50 + 50       nominal, 0 to 100 from the common-mode loop
top sources               100 + 100     four parallel pairs of series units per side
nb, vbn and vbp bias      125
========================= ============= ==================================================

The replica hangs from the tail beside the pair, at the pair's current density and with its drain held one
PMOS Vsg below cms, close to the folding level where the pair's drains sit. Its gate therefore sits one pair Vsg
below the tail, which is where the summing nodes are. The folding level is held near 0.19 V by a cascode replica
over a four-high triode stack. A lower level lowers the pair's balance level, but at 0.15 V the sinks were at the
edge of saturation at ff_hot and the loop gain fell (doc/failures/lna-folding-level.rst).

The input pair is small and short for three reasons. Its gross gate current at the operating point is about
1 pA at tt and 3 pA at ff_hot, against 18 and 56 pA for the 80/1 µm pair of the first build (lna_op, schematic,
table below). A short channel
keeps the channel part of the tunnelling small, which keeps the balance level within the headroom. And 50 nA
keeps the pair in weak inversion at a low Vsg. The price is flicker noise (Noise, below).

lna_cmfb
--------

Two PMOS pairs of the input devices' size compare each output with vref at 25 nA per device, and the vref-side
drains meet in the cmo diode, which the trimmed sinks copy 1:1. vref is the settling level while fs is high and
cms after the release, through two transmission gates. The settling level is a PMOS of 0.3/0.5 µm over an NMOS
diode of 1/4 µm at 25 nA. It gives 0.64 V at ss_cold, 0.51 V at tt and 0.34 V at ff_hot (summing nodes at release
in lna_tran, schematic), against balance levels of 0.68, 0.55 and 0.39 V found by sweeping the gate of one input
device at 50 nA with its drain at the folding level (single-device dc sweeps at each corner, schematic), so the summing nodes are released
within 55 mV of their balance and below it at ss_cold, where the headroom is least.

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

Operating point and release
---------------------------

Figures from the block benches of benches/blocks/lna.toml on the schematic, before the change (the first build's
stage, with the same benches) and after it (`signoff sim benches/blocks/lna.toml lna_op lna_tran --corner C`).
lna_op is the released stage at its dc operating point with 4 pF of bandpass input per side. lna_tran starts from
the held state (sump 600 mV above its earlier level, electrodes settled) and releases fast-settle at 2.5 ms.
Gate currents are per input device. The gross current is the sum of the magnitudes of the source-overlap,
drain-overlap and channel parts, and the pseudo-resistor current is the net current that leaves the summing node
into its pseudo-resistor, which at dc is the input device's net gate current.

=========================================== ======= ======= ======= ======= ======= =======
Figure                                      before                  after
------------------------------------------- ----------------------- -----------------------
\                                           tt      ss_cold ff_hot  tt      ss_cold ff_hot
=========================================== ======= ======= ======= ======= ======= =======
gross gate current (pA)                     17.8    5.38    55.7    1.05    0.29    3.25
pseudo-resistor current (fA)                6.8     12.9    315     88      63      164
summing node at dc (V)                      0.548   0.663   0.406   0.605   0.749   0.421
output common mode at dc (V)                0.667   0.464   0.871   0.607   0.663   0.426
lower corner at dc (Hz)                     0.32    0.11    1.19    0.009   0.002   0.069
gain at 10 Hz (dB)                          27.83   27.82   27.79   27.77   27.63   27.67
summing node at release (V)                 0.666   0.473   0.867   0.509   0.644   0.337
summing node 1 ms after release (V)         0.667   0.474   0.862   0.509   0.645   0.338
summing node 10 ms after release (V)        0.663   0.475   0.797   0.510   0.645   0.339
summing node 50 ms after release (V)        0.649   0.478   0.623   0.511   0.647   0.341
output ramp, 1 to 50 ms after release (mV)  0.003   −0.017  0.002   −0.023  0.036   −0.026
=========================================== ======= ======= ======= ======= ======= =======

The before column of lna_tran ran with the summing nodes held at vdd − 0.54 V and no electrode model; the after
column holds the reversed charge. At ff_hot the first build released its summing nodes at 0.87 V, 0.46 V above
their balance, and they fell by 0.24 V in 50 ms while the outputs stayed at vref. Now they are released at 0.34 V
and move by 4 mV. The pseudo-resistor current at dc is now a common-mode leakage of the pseudo-resistor structure
itself (its gate overlap and well), the same on both sides, and no longer the pair's gate current forced through
it. At ss_cold the dc point lies above the headroom (tail 27 mV from vdda): the balance level there is above the
settling level, and the summing nodes drift up to it with a time constant of tens of seconds, far outside every
bench. The ac and noise benches of the chain linearise 10 ms after release, where the summing nodes are near the
settling level.

Mismatch
--------

30 fixed-seed samples at ff_hot, schematic:
`signoff sim benches/blocks/lna_mismatch.toml lna_op lna_tran --samples 30 -j 2` (a configuration of the
project's own outside signoff/, with its rows on the lower corner and the ramp).

=============================================== ======================== ========================
Figure                                          before (first build)     after
=============================================== ======================== ========================
lower corner at dc (Hz)                         1.16 to 7.08, 30 > 0.1   0.065 to 0.52, 10 > 0.1
pseudo-resistor current (pA, largest)           72                       2.2
ΔI, difference of the two sides at dc (fA)      not printed              σ 25, −84 to +50
gain at 10 Hz (dB)                              −34.1 to 27.8            27.28 to 27.73
output ramp, 1 to 50 ms after release (mV)      not run                  σ 6.6, −18.4 to +10.7
=============================================== ======================== ========================

The lower corner stays above 0.1 Hz in 10 of 30 samples and ΔI is above its 18 fA budget. In the worst samples
the outputs sit 25 to 90 mV from the summing nodes at dc, the offset of the replica, the follower and the
common-mode loop together, and the pseudo-resistors, whose gate bias does not yet track temperature, conduct
exponentially on that offset at 70 °C. Both are open in signoff/pending (``lna-mismatch``).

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
The largest |aout − vcm| from 4 to 50 ms was 31.0, 54.0 and 9.4 mV, each at the end of the window
on a steady ramp, against 6.8 mV for the nominal ff_hot run. Two of three miss the 20 mV row. A ramp of aout of
1 mV/ms is about 100 fA at the low-noise summing nodes, referred through the gain of 8 after the stage and Cf,
which lies within both the ΔI of the worst samples and the
solver's charge error above, so these runs do not separate the two. They stand in signoff/pending
(``lna-mismatch``).

The same three seeds were run again on the build of commit 438bb77 (copies of its CI wake deck at ff_hot with the
kit's mismatch libraries, schematic), whose vdda clamp and comparator capacitor shift the chain's device draws
once more. They read 26.4, 35.8 and 27.3 mV, all three over the 20 mV row.

Noise
-----

The input noise is set by the pair's flicker now, not by its gate current. Three attempts were made, each with its
own lever, and recorded at every corner with the block bench (`signoff sim benches/blocks/lna.toml lna_noise
--corner C` on a copy of the tree with the change), uVrms over 0.5 to 150 Hz, schematic. The block bench
linearises at the dc operating point, which at ss_cold has the tail near the edge of saturation, so its ss_cold
total carries 70 uVrms of load-device noise that the chain bench, linearised 10 ms after release, does not show
(62.2 uVrms total there).

================================================ ====== ======= ====== ============================
Attempt                                          tt     ss_cold ff_hot shares at ff_hot
================================================ ====== ======= ====== ============================
first build, 80/1 µm pair, Cin 10 pF             77     40      156    gate current 147
chosen, 4/0.5 µm pair, Cin 20 pF                 62.3   89.8    67.1   flicker 59, gate 18, rest 26
1: pair at four times the area (16/0.5 µm)       40.3   37.0    50.1   flicker 31, gate 30, rest 26
2: Cin back to 10 pF (Cf 0.4 pF)                 64.3   90.4    74.9   flicker 60, gate 36, rest 26
3: pair wells on cms, less oxide voltage         62.4   61.8    69.0   flicker 59, gate 21, rest 28
================================================ ====== ======= ====== ============================

Attempt 1 halves the flicker, but the gate conductance grows with the width and the lower corner at ff_hot rises
to 0.23 Hz nominal and 0.22 to 1.18 Hz over the 30 samples, so the pair stays at 4/0.5 µm. Attempt 2 shows what the
larger Cin buys: the gate-current shot noise halves from 36 to 18 uVrms at ff_hot. Attempt 3 forward-biases the
pair's wells by one Vsg, which cuts the gross gate current at tt from 1.05 to 0.83 pA, but the flicker is
unchanged and the total does not move. No attempt comes near 5 uVrms: flicker of a pair small enough for the
operating point is some 30 to 60 uVrms, and the load devices of the folded cascode add about 25 uVrms. The row
stays open in signoff/pending with these figures.
