* ----------------------------------------------------------------------------
* hb_bist_high.spice  Self-test with every output high, for the isolation bench
* ----------------------------------------------------------------------------
* A view in which no output of hb_bist is at its reset level: each drives the HI
* pin of a kit tie cell on the self-test's own supply. With it PASS shows whether
* the isolation clamps or passes, which a view at 0 cannot tell apart. CLK, TEST
* and Q are left unloaded.

.subckt hb_bist VDD VSS CLK TEST
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ WE HOLD PASS

* address
xtie_a3   VSS VSS VDD VDD A3   lo_a3   sky130_fd_sc_hd__conb_1
xtie_a2   VSS VSS VDD VDD A2   lo_a2   sky130_fd_sc_hd__conb_1
xtie_a1   VSS VSS VDD VDD A1   lo_a1   sky130_fd_sc_hd__conb_1
xtie_a0   VSS VSS VDD VDD A0   lo_a0   sky130_fd_sc_hd__conb_1

* data
xtie_d15  VSS VSS VDD VDD D15  lo_d15  sky130_fd_sc_hd__conb_1
xtie_d14  VSS VSS VDD VDD D14  lo_d14  sky130_fd_sc_hd__conb_1
xtie_d13  VSS VSS VDD VDD D13  lo_d13  sky130_fd_sc_hd__conb_1
xtie_d12  VSS VSS VDD VDD D12  lo_d12  sky130_fd_sc_hd__conb_1
xtie_d11  VSS VSS VDD VDD D11  lo_d11  sky130_fd_sc_hd__conb_1
xtie_d10  VSS VSS VDD VDD D10  lo_d10  sky130_fd_sc_hd__conb_1
xtie_d9   VSS VSS VDD VDD D9   lo_d9   sky130_fd_sc_hd__conb_1
xtie_d8   VSS VSS VDD VDD D8   lo_d8   sky130_fd_sc_hd__conb_1
xtie_d7   VSS VSS VDD VDD D7   lo_d7   sky130_fd_sc_hd__conb_1
xtie_d6   VSS VSS VDD VDD D6   lo_d6   sky130_fd_sc_hd__conb_1
xtie_d5   VSS VSS VDD VDD D5   lo_d5   sky130_fd_sc_hd__conb_1
xtie_d4   VSS VSS VDD VDD D4   lo_d4   sky130_fd_sc_hd__conb_1
xtie_d3   VSS VSS VDD VDD D3   lo_d3   sky130_fd_sc_hd__conb_1
xtie_d2   VSS VSS VDD VDD D2   lo_d2   sky130_fd_sc_hd__conb_1
xtie_d1   VSS VSS VDD VDD D1   lo_d1   sky130_fd_sc_hd__conb_1
xtie_d0   VSS VSS VDD VDD D0   lo_d0   sky130_fd_sc_hd__conb_1

* controls and verdict
xtie_we   VSS VSS VDD VDD WE   lo_we   sky130_fd_sc_hd__conb_1
xtie_hold VSS VSS VDD VDD HOLD lo_hold sky130_fd_sc_hd__conb_1
xtie_pass VSS VSS VDD VDD PASS lo_pass sky130_fd_sc_hd__conb_1
.ends hb_bist
