* Jamtic code register, binary to Gray
.subckt code_reg VDD VSS clk_code enb CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ g0 g1 g2 g3 g4 g5 g6 g7

* reset polarity
xreset enb VSS VSS VDD VDD reset_b sky130_fd_sc_hd__inv_1

* binary to Gray
xgray0 CODE1 CODE0 VSS VSS VDD VDD gray0 sky130_fd_sc_hd__xor2_1
xgray1 CODE2 CODE1 VSS VSS VDD VDD gray1 sky130_fd_sc_hd__xor2_1
xgray2 CODE3 CODE2 VSS VSS VDD VDD gray2 sky130_fd_sc_hd__xor2_1
xgray3 CODE4 CODE3 VSS VSS VDD VDD gray3 sky130_fd_sc_hd__xor2_1
xgray4 CODE5 CODE4 VSS VSS VDD VDD gray4 sky130_fd_sc_hd__xor2_1
xgray5 CODE6 CODE5 VSS VSS VDD VDD gray5 sky130_fd_sc_hd__xor2_1
xgray6 CODE7 CODE6 VSS VSS VDD VDD gray6 sky130_fd_sc_hd__xor2_1

* registers, clocked at CLK fall so the tree settles away from the ramp
xreg0 clk_code gray0 reset_b VSS VSS VDD VDD g0 sky130_fd_sc_hd__dfrtp_1
xreg1 clk_code gray1 reset_b VSS VSS VDD VDD g1 sky130_fd_sc_hd__dfrtp_1
xreg2 clk_code gray2 reset_b VSS VSS VDD VDD g2 sky130_fd_sc_hd__dfrtp_1
xreg3 clk_code gray3 reset_b VSS VSS VDD VDD g3 sky130_fd_sc_hd__dfrtp_1
xreg4 clk_code gray4 reset_b VSS VSS VDD VDD g4 sky130_fd_sc_hd__dfrtp_1
xreg5 clk_code gray5 reset_b VSS VSS VDD VDD g5 sky130_fd_sc_hd__dfrtp_1
xreg6 clk_code gray6 reset_b VSS VSS VDD VDD g6 sky130_fd_sc_hd__dfrtp_1
xreg7 clk_code CODE7 reset_b VSS VSS VDD VDD g7 sky130_fd_sc_hd__dfrtp_1
.ends
