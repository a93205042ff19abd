* ----------------------------------------------------------------------------
* hb_bist_reset.spice  Self-test held in reset, for transistor benches
* ----------------------------------------------------------------------------
* The self-test's logic runs in Icarus (bist and model benches) and through
* d_cosim (make cosim). Transistor benches hold TEST low, where every output of
* hb_bist is at its reset level 0, so this view drives each output from the LO
* pin of a kit tie cell and leaves CLK, TEST and Q unloaded.

.subckt hb_bist VDD VSS CLK TEST
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ WE HOLD PASS

* address
xtie_a3   VSS VSS VDD VDD hi_a3   A3   sky130_fd_sc_hd__conb_1
xtie_a2   VSS VSS VDD VDD hi_a2   A2   sky130_fd_sc_hd__conb_1
xtie_a1   VSS VSS VDD VDD hi_a1   A1   sky130_fd_sc_hd__conb_1
xtie_a0   VSS VSS VDD VDD hi_a0   A0   sky130_fd_sc_hd__conb_1

* data
xtie_d15  VSS VSS VDD VDD hi_d15  D15  sky130_fd_sc_hd__conb_1
xtie_d14  VSS VSS VDD VDD hi_d14  D14  sky130_fd_sc_hd__conb_1
xtie_d13  VSS VSS VDD VDD hi_d13  D13  sky130_fd_sc_hd__conb_1
xtie_d12  VSS VSS VDD VDD hi_d12  D12  sky130_fd_sc_hd__conb_1
xtie_d11  VSS VSS VDD VDD hi_d11  D11  sky130_fd_sc_hd__conb_1
xtie_d10  VSS VSS VDD VDD hi_d10  D10  sky130_fd_sc_hd__conb_1
xtie_d9   VSS VSS VDD VDD hi_d9   D9   sky130_fd_sc_hd__conb_1
xtie_d8   VSS VSS VDD VDD hi_d8   D8   sky130_fd_sc_hd__conb_1
xtie_d7   VSS VSS VDD VDD hi_d7   D7   sky130_fd_sc_hd__conb_1
xtie_d6   VSS VSS VDD VDD hi_d6   D6   sky130_fd_sc_hd__conb_1
xtie_d5   VSS VSS VDD VDD hi_d5   D5   sky130_fd_sc_hd__conb_1
xtie_d4   VSS VSS VDD VDD hi_d4   D4   sky130_fd_sc_hd__conb_1
xtie_d3   VSS VSS VDD VDD hi_d3   D3   sky130_fd_sc_hd__conb_1
xtie_d2   VSS VSS VDD VDD hi_d2   D2   sky130_fd_sc_hd__conb_1
xtie_d1   VSS VSS VDD VDD hi_d1   D1   sky130_fd_sc_hd__conb_1
xtie_d0   VSS VSS VDD VDD hi_d0   D0   sky130_fd_sc_hd__conb_1

* controls and verdict
xtie_we   VSS VSS VDD VDD hi_we   WE   sky130_fd_sc_hd__conb_1
xtie_hold VSS VSS VDD VDD hi_hold HOLD sky130_fd_sc_hd__conb_1
xtie_pass VSS VSS VDD VDD hi_pass PASS sky130_fd_sc_hd__conb_1
.ends hb_bist
