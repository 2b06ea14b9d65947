* three cells of the kit's pin order, with their devices left out
.subckt sg13g2_buf_1 A X VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
