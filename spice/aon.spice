.include por.spice
.subckt aon vdd vss en clk32k dec ready_seq qrs ready rst_n hdr_b
* header drive
xinv hdr_b en vdd vss sg13g2_inv_1

* power-on reset, low while vdd rises
xpor vdd vss por_b por

* synchroniser clear
xclr clear_b en por_b vdd vss sg13g2_and2_1

* clock gate: while en is low the synchroniser is held cleared and needs no clock. a kit flip-flop draws
* about 15 nA more at ff_hot with clk32k running than static, in its clock inverters at each edge; with en
* low the nand stack of this gate is open, so clk32k only charges its input
xclk clk_en clk32k en vdd vss sg13g2_and2_1

* enable synchroniser, cleared while en is low or while vdd rises; the q-only flip-flop leaks about 1 nA less
* than dfrbp_1
xff1 sync1 clk_en vdd clear_b vdd vss sg13g2_dfrbpq_1
xff2 rst_n clk_en sync1 clear_b vdd vss sg13g2_dfrbpq_1

* clamps: the switched domain floats while powered down, so both outputs are gated by the synchroniser
xqrs qrs dec ready_seq rst_n vdd vss sg13g2_and3_1
xrdy ready ready_seq rst_n vdd vss sg13g2_and2_1
.ends aon
