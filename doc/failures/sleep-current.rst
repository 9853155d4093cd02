Powered-down current of the always-on flip-flops
================================================

supply_sleep read 63.75 nA at ff_hot against 50 nA (``signoff sim signoff/sukfe.toml supply --corner ff_hot``, schematic). The sleep bench (``benches/blocks/sleep.toml``), run at ff_hot with the kit-cell aon and a 5 to 6 ms window, put 61.2 nA of the 63.5 nA it measured in aon, 1.34 nA in the header and 0.92 nA on vcm.

The aon of the first build used two sg13g2_dfrbp_1, an and3, an and2 and an inverter from the kit. Operating points of each cell at ff_hot, in decks run by hand and not committed, gave 12.3 to 13.3 nA per flip-flop depending on its clock and data (11.4 to 12.4 nA for sg13g2_dfrbpq_1), 3.3 nA for each and gate and 0.9 nA for the inverter, 33.8 nA in all. The kit cells use 0.13 um devices throughout, and at ff_hot an sg13_lv PMOS of that length leaks 2.5 nA per um of width off. With the clock running, the same cells drew 62.6 nA. Charging the clock nodes accounts for about 1 nA of the 29 nA difference, so most of it is short-circuit current in the cells' clock inverters while each 20 ns clock edge passes. No choice among the kit's flip-flops meets the 15 nA share of aon, because two of them leak more than that when static.

A second aon was built from its own transistors: the same master-slave with clocked feedback as the kit's dfrbp, one pair of clock phases shared by both flip-flops, and nand-inverter clamps. Every PMOS is 0.3/1 um (0.06 nA off at ff_hot) and every NMOS 0.15/0.13 um, the length at which the sg13_lv NMOS leaks least, because its off current per um rises from 1.1 nA at 0.13 um to 7.7 nA at 0.5 um. Each pull-down that holds off the supply while powered down is a stack of two, 0.09 nA against 0.29 nA for one device. The block then drew 5.3 nA at ff_hot with the clock running, and 3.4 nA static.

The flip-flops were checked in a hand-run deck of aon alone at tt, ss_cold and ff_hot: with en released at 3.01 ms, while the clock was high, sync1 rose at the first rising clock edge after it and rst_n at the second. The same deck with reltol 1e-3 and the default trtol, and the kit-cell aon at tt with reltol 1e-4, showed flip-flops flipping within one time step at the first falling clock edge after en, while the clock inverters had not yet switched. No circuit path explains that, so it is a Newton jump between the two stable states of a latch and not a race. With reltol 1e-4 and trtol=1, and with reltol 1e-5, the deck ran clean at all three corners; with reltol 1e-4 and the default trtol it stopped at tt with a timestep too small.

That aon is not in the design. With it the detection bench stopped with NaN at 157.6 us at ss_cold and at
1.775 ms at ff_hot, and the wake bench at 111.8 us at ss_cold (``signoff sim signoff/sukfe.toml detect wake``,
schematic). The trace of tools/osdi_trace.c put the floating stack nodes of its clocked feedback at 664 V and then
2.8e7 V in the Newton iterates before the NaN, so the kit model's missing voltage limiting
(doc/failures/simulator-nan.rst) fails there at clock edges where the kit cells pass. aon went back to the kit cells.

The fix taken is in how the kit cells are used. While ``en`` is low the synchroniser is held cleared and needs no
clock, so an and gate (sg13g2_and2_1) now passes ``clk32k`` to the flip-flops only while ``en`` is high, and the
flip-flops are the q-only sg13g2_dfrbpq_1. With ``en`` low the gate's nand stack is open, so the running clock only
charges its input. The sleep bench at ff_hot (``signoff sim benches/blocks/sleep.toml sleep --corner ff_hot``,
schematic) then read 37.98 nA in all, of which aon took 35.58 nA, the header 1.34 nA and vcm 1.00 nA, and
1.47 nA at tt. supply_sleep is met. aon is still more than twice its 15 nA share, because two kit flip-flops leak
more than that when static, so the share stays open as aon-sleep-share in signoff/pending until the own
flip-flops hold in the chain transients.
