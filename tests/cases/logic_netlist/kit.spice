* port lines of three kit cells, in the order of the kit's SPICE
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
