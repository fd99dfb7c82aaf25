* pin orders only
.subckt buf_cell X A VDD VSS
.ends
.subckt flop_cell Q CLK D RESET_B VDD VSS
.ends
