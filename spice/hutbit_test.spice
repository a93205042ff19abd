* ----------------------------------------------------------------------------
* hutbit_test.spice  Hutbit test mux and self-test instances
* ----------------------------------------------------------------------------
* Top-level instances like hutbit_body.spice. The deck supplies the view of
* hb_bist (hb_bist_reset.spice in the transistor benches) and signoff supplies
* the kit cells.

* test mux
* TEST high hands A, D, WE and HOLD to the self-test. The kit cell passes A0
* with S low and A1 with S high.
xmux_a3    A3   BIST_A3   TEST VSS VSS VDD VDD CORE_A3   sky130_fd_sc_hd__mux2_1
xmux_a2    A2   BIST_A2   TEST VSS VSS VDD VDD CORE_A2   sky130_fd_sc_hd__mux2_1
xmux_a1    A1   BIST_A1   TEST VSS VSS VDD VDD CORE_A1   sky130_fd_sc_hd__mux2_1
xmux_a0    A0   BIST_A0   TEST VSS VSS VDD VDD CORE_A0   sky130_fd_sc_hd__mux2_1
xmux_d15   D15  BIST_D15  TEST VSS VSS VDD VDD CORE_D15  sky130_fd_sc_hd__mux2_1
xmux_d14   D14  BIST_D14  TEST VSS VSS VDD VDD CORE_D14  sky130_fd_sc_hd__mux2_1
xmux_d13   D13  BIST_D13  TEST VSS VSS VDD VDD CORE_D13  sky130_fd_sc_hd__mux2_1
xmux_d12   D12  BIST_D12  TEST VSS VSS VDD VDD CORE_D12  sky130_fd_sc_hd__mux2_1
xmux_d11   D11  BIST_D11  TEST VSS VSS VDD VDD CORE_D11  sky130_fd_sc_hd__mux2_1
xmux_d10   D10  BIST_D10  TEST VSS VSS VDD VDD CORE_D10  sky130_fd_sc_hd__mux2_1
xmux_d9    D9   BIST_D9   TEST VSS VSS VDD VDD CORE_D9   sky130_fd_sc_hd__mux2_1
xmux_d8    D8   BIST_D8   TEST VSS VSS VDD VDD CORE_D8   sky130_fd_sc_hd__mux2_1
xmux_d7    D7   BIST_D7   TEST VSS VSS VDD VDD CORE_D7   sky130_fd_sc_hd__mux2_1
xmux_d6    D6   BIST_D6   TEST VSS VSS VDD VDD CORE_D6   sky130_fd_sc_hd__mux2_1
xmux_d5    D5   BIST_D5   TEST VSS VSS VDD VDD CORE_D5   sky130_fd_sc_hd__mux2_1
xmux_d4    D4   BIST_D4   TEST VSS VSS VDD VDD CORE_D4   sky130_fd_sc_hd__mux2_1
xmux_d3    D3   BIST_D3   TEST VSS VSS VDD VDD CORE_D3   sky130_fd_sc_hd__mux2_1
xmux_d2    D2   BIST_D2   TEST VSS VSS VDD VDD CORE_D2   sky130_fd_sc_hd__mux2_1
xmux_d1    D1   BIST_D1   TEST VSS VSS VDD VDD CORE_D1   sky130_fd_sc_hd__mux2_1
xmux_d0    D0   BIST_D0   TEST VSS VSS VDD VDD CORE_D0   sky130_fd_sc_hd__mux2_1
xmux_we    WE   BIST_WE   TEST VSS VSS VDD VDD CORE_WE   sky130_fd_sc_hd__mux2_1
xmux_hold  HOLD BIST_HOLD TEST VSS VSS VDD VDD CORE_HOLD sky130_fd_sc_hd__mux2_1

* self-test
xbist VDD VSS CLK TEST
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ BIST_A3 BIST_A2 BIST_A1 BIST_A0
+ BIST_D15 BIST_D14 BIST_D13 BIST_D12 BIST_D11 BIST_D10 BIST_D9 BIST_D8
+ BIST_D7 BIST_D6 BIST_D5 BIST_D4 BIST_D3 BIST_D2 BIST_D1 BIST_D0
+ BIST_WE BIST_HOLD PASS
+ hb_bist
