Miller stages
=============

Both later stages use the same two-stage Miller OTA, referred to vcm and run in weak inversion.
The OTA takes 25 nA from ``ib`` into a five-unit PMOS diode, and one unit (two in ``pga_ota``) feeds an NMOS reference that sets the tail and the second-stage sink.
While ``boost`` is high an NMOS switch adds seven times that unit current to the reference, so every branch of the OTA runs at eight times its normal current and the pole ratio is kept.

The figures below are from the schematic, in runs of the block benches of benches/blocks/miller.toml (`signoff sim benches/blocks/miller.toml BENCH --corner C`) at the corner named, made while the stages were designed; which bench gave each figure was not recorded, except the release steps, which come from bpf_gap. They were not run again after the changes that later entries describe.

Pseudo-resistor nodes sit above vcm
-----------------------------------

The first OTA had a narrow PMOS mirror load and a wide NMOS input pair, and it lost its gain above an input level of 0.85 V at ss_cold.
Gate leakage of the pseudo-resistors lifts their floating nodes toward the prbias gate level (about 0.28 V above vcm at tt and 0.38 V at ss_cold), so the OTA inputs sit near 0.9 V.
The load was made wide and short and the input pair narrow and long, and the follower now holds its gain up to 1.0 V at ss_cold.

Gain stage output offset from leakage
-------------------------------------

With the non-inverting input tied to vcm, the leakage of the two series pseudo-resistors flowed into the output and moved aout by some hundreds of millivolts.
The non-inverting input was then returned to vcm through a matched pair of pseudo-resistors and a 1 pF cap_cmim, as in the bandpass stage, so both inputs are lifted alike.
In the chain that left aout drifting by twice the input drift, and the input now carries three 1 pF units, equal to the summing node (doc/failures/gain-stage-drift.rst).

Operating point with pseudo-resistors
-------------------------------------

The .op of either stage does not converge at tt or ss_cold, and ngspice falls back to a short transient that leaves the pseudo-resistor nodes unsettled and the OTA railed.
Nodesets, a long optran, a smaller gmin, rshunt and KLU were tried without success, while the same stage with 1e12 ohm bench resistors converges at once.
The block ac and loop benches therefore print the output offset of their operating point, and their figures are valid only where it is a few tens of millivolts (the gain stage at ff_hot when this was written).
The chain benches later took their operating point from a transient op in which each stage is released from its own fast-settle decay (doc/failures/small-signal-op.rst); the block benches were not moved to it.

Output step when the boost ends
-------------------------------

When the bias drops eight times, the second-stage gate must rise by about n·UT·ln 8 and the output jumps by 55 to 67 mV.
If the pseudo-resistors open at the same moment, the bandpass output is still 7.5 mV from vcm 1 ms later at ss_cold.
Ending the boost 1 ms before fast-settle falls leaves a release step under 1.3 mV at tt and ss_cold.

Bandpass mirror load
--------------------

The wide, short load left the bandpass OTA's first stage with little gain at ff_hot, and the stage drifted by 18 mV within 4 s of release (doc/failures/bandpass-drift-ff-hot.rst).
Its load is now 0.3/10 µm and its second-stage PMOS 16 fingers of the same size, so the load stays saturated at every corner.
The follower keeps within 1 mV up to 361 mV above vcm at ss_cold, where its floating inputs settle 68 mV above vcm (miller_leak, schematic).
The boost-end step of the bandpass output grew to 75 to 81 mV in bpf_gap and has settled by the release.
The gain stage keeps the wide, short load.

Gain switch
-----------

The gain stage has Cin of two 1 pF units, one of them switched, and Cf of 1 pF. At 46 dB both units take bpf_out,
and at 40 dB the switched half rests on vcm. bpf_out and vcm sit at the same dc level, so the half holds the same
charge in either position, and a change of ``gain`` while awake moves no charge onto Cf. The charge that the half
carries at the moment of the switch leaves with it, and aout takes the new gain at once, with no memory of the old
one, even on an R peak. The earlier tie of the half to vss stepped aout by the 0.6 V across the half, towards a
rail, and a fast-settle on the switch would have re-zeroed the stage on whatever signal it carried.

The vcm side is one NMOS switch, not a transmission gate (doc/failures/gain-switch-vcm-pmos.rst).

benches/blocks/gain_switch.sp wakes the chain from power-down with the 300 mV electrode offset and no ECG, switches
``gain`` to 40 dB at 10 ms and back to 46 dB at 60 ms, and reads the largest excursion of aout from vcm from 4 ms
to 50 ms after each switch (``signoff sim benches/blocks/gain_switch.toml gain_switch --corner tt,ss_cold``,
schematic, commit cc0f192). It is outside CI because one corner takes about 8 minutes.

======== ================= ================= ==================================
Corner   after 46 to 40 dB after 40 to 46 dB largest in the first 4 ms after a switch
======== ================= ================= ==================================
tt       4.59 mV           4.45 mV           4.57 mV
ss_cold  3.68 mV           3.20 mV           3.68 mV
======== ================= ================= ==================================

The limit is 20 mV. Each excursion is below the wake row's 6.45 mV at tt in the CI run of 6a6ff78, and the first
4 ms after each switch read within 0.02 mV of the whole window.

The detection record of the detect row was run with ``gain`` switched to 40 dB on its first R peak (0.147 s),
at tt (`signoff sim benches/blocks/gain_switch.toml detect_switch --corner tt`, schematic, commit cc0f192). It
counts 1 error: the first R-wave is found with a latency of 6.25 ms, and the second, now at 40 dB, is missed. The
same record with the threshold code also moved from 3 to 2 at that instant (detect_code2, commit 5e24a89) counts
0 errors. Its aout peaks read 90.3 mV above vcm before the switch and 47.3 mV after it, 5.6 dB apart, while code 3
sits 56 mV above vcm, so the miss comes from the threshold left at its 46 dB setting and not from the switch. In
both runs no run of high decisions starts at the switch itself.

