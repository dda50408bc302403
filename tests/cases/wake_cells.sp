*----------------------------------------------------------------------
* wake_cells.sp  Port lines of the cells in the test cases
*----------------------------------------------------------------------

.subckt sg13g2_inv_1 Y A VDD VSS
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends

.subckt sg13g2_nand2_2 Y A B VDD VSS
.ends

.subckt sg13g2_buf_1 X A VDD VSS
.ends

.subckt sg13g2_fill_1 VDD VSS
.ends

.subckt sg13g2_decap_4 VDD VSS
.ends

.subckt sg13g2_mystery_filler VDD VSS
.ends
