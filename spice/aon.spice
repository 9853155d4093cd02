.subckt aon vdd vss en clk32k dec ready_seq qrs ready rst_n hdr_b
* header drive
xinv hdr_b en vdd vss sg13g2_inv_1

* enable synchroniser, cleared while en is low
xff1 sync1 sync1_n clk32k vdd en vdd vss sg13g2_dfrbp_1
xff2 rst_n rst_n_n clk32k sync1 en vdd vss sg13g2_dfrbp_1

* clamps: the switched domain floats while powered down, so both outputs are gated by the synchroniser
xqrs qrs dec ready_seq rst_n vdd vss sg13g2_and3_1
xrdy ready ready_seq rst_n vdd vss sg13g2_and2_1
.ends aon
