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

The input pair is small and short for three reasons. Its gross gate current at the balance level is about
1 pA at tt and 3 pA at ff_hot, against 18 and 56 pA for the 80/1 µm pair of the first build. A short channel
keeps the channel part of the tunnelling small, which keeps the balance level within the headroom. And 50 nA
keeps the pair in weak inversion at a low Vsg. The price is flicker noise (Noise, below).

lna_cmfb
--------

Two PMOS pairs of the input devices' size compare each output with vref at 25 nA per device, and the vref-side
drains meet in the cmo diode, which the trimmed sinks copy 1:1. vref is the settling level while fs is high and
cms after the release, through two transmission gates. The settling level is a PMOS of 0.3/0.5 µm over an NMOS
diode of 1/4 µm at 25 nA. It gives 0.64 V at ss_cold, 0.51 V at tt and 0.34 V at ff_hot, against balance
levels of 0.68, 0.55 and 0.39 V for one input device over the folding level, so the summing nodes are released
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

RESULTS_PLACEHOLDER
