* ----------------------------------------------------------------------------
* hutbit_test.spice  Hutbit test mux, test enable and self-test instances
* ----------------------------------------------------------------------------
* Top-level instances like hutbit_body.spice. The deck supplies the view of
* hb_bist and signoff supplies the kit cells. Everything here is on VDD but the
* self-test, which sits on VDDT behind the header.

.include ../build/xschem/hb_header.spice
.include ../build/xschem/hb_pgood.spice

* self-test rail
xpgood   TEST VDDT WEAK_N MAIN_N TEN VDD VSS hb_pgood
xheader  VDD VDDT WEAK_N MAIN_N VSS          hb_header

* clear release and mux select
* TEN drops both at once. The clear lets go on the first falling CLK edge after
* power-good and the select on the next, so the self-test is cleared with its
* rail up before it reaches the core or PASS.
xclear   CLK TEN          TEN VSS VSS VDD VDD TEST_CLEAR_N sky130_fd_sc_hd__dfrtn_1
xselect  CLK TEST_CLEAR_N TEN VSS VSS VDD VDD TEST_SELECT sky130_fd_sc_hd__dfrtn_1

* gated self-test clock and PASS isolation
* No clock edge reaches VDDT while it charges. PASS reads 0 until the select.
xclkgate CLK TEN VSS VSS VDD VDD BIST_CLK                sky130_fd_sc_hd__and2_1
xiso     BIST_PASS TEST_SELECT VSS VSS VDD VDD PASS      sky130_fd_sc_hd__lpflow_inputiso0n_1

* test mux
* The select hands A, D, WE and HOLD to the self-test. The kit cell passes A0
* with S low and A1 with S high, and with S low its A1 branch is cut, so a self-test
* output floating with VDDT draws nothing.
xmux_a3    A3   BIST_A3   TEST_SELECT VSS VSS VDD VDD CORE_A3   sky130_fd_sc_hd__mux2_1
xmux_a2    A2   BIST_A2   TEST_SELECT VSS VSS VDD VDD CORE_A2   sky130_fd_sc_hd__mux2_1
xmux_a1    A1   BIST_A1   TEST_SELECT VSS VSS VDD VDD CORE_A1   sky130_fd_sc_hd__mux2_1
xmux_a0    A0   BIST_A0   TEST_SELECT VSS VSS VDD VDD CORE_A0   sky130_fd_sc_hd__mux2_1
xmux_d15   D15  BIST_D15  TEST_SELECT VSS VSS VDD VDD CORE_D15  sky130_fd_sc_hd__mux2_1
xmux_d14   D14  BIST_D14  TEST_SELECT VSS VSS VDD VDD CORE_D14  sky130_fd_sc_hd__mux2_1
xmux_d13   D13  BIST_D13  TEST_SELECT VSS VSS VDD VDD CORE_D13  sky130_fd_sc_hd__mux2_1
xmux_d12   D12  BIST_D12  TEST_SELECT VSS VSS VDD VDD CORE_D12  sky130_fd_sc_hd__mux2_1
xmux_d11   D11  BIST_D11  TEST_SELECT VSS VSS VDD VDD CORE_D11  sky130_fd_sc_hd__mux2_1
xmux_d10   D10  BIST_D10  TEST_SELECT VSS VSS VDD VDD CORE_D10  sky130_fd_sc_hd__mux2_1
xmux_d9    D9   BIST_D9   TEST_SELECT VSS VSS VDD VDD CORE_D9   sky130_fd_sc_hd__mux2_1
xmux_d8    D8   BIST_D8   TEST_SELECT VSS VSS VDD VDD CORE_D8   sky130_fd_sc_hd__mux2_1
xmux_d7    D7   BIST_D7   TEST_SELECT VSS VSS VDD VDD CORE_D7   sky130_fd_sc_hd__mux2_1
xmux_d6    D6   BIST_D6   TEST_SELECT VSS VSS VDD VDD CORE_D6   sky130_fd_sc_hd__mux2_1
xmux_d5    D5   BIST_D5   TEST_SELECT VSS VSS VDD VDD CORE_D5   sky130_fd_sc_hd__mux2_1
xmux_d4    D4   BIST_D4   TEST_SELECT VSS VSS VDD VDD CORE_D4   sky130_fd_sc_hd__mux2_1
xmux_d3    D3   BIST_D3   TEST_SELECT VSS VSS VDD VDD CORE_D3   sky130_fd_sc_hd__mux2_1
xmux_d2    D2   BIST_D2   TEST_SELECT VSS VSS VDD VDD CORE_D2   sky130_fd_sc_hd__mux2_1
xmux_d1    D1   BIST_D1   TEST_SELECT VSS VSS VDD VDD CORE_D1   sky130_fd_sc_hd__mux2_1
xmux_d0    D0   BIST_D0   TEST_SELECT VSS VSS VDD VDD CORE_D0   sky130_fd_sc_hd__mux2_1
xmux_we    WE   BIST_WE   TEST_SELECT VSS VSS VDD VDD CORE_WE   sky130_fd_sc_hd__mux2_1
xmux_hold  HOLD BIST_HOLD TEST_SELECT VSS VSS VDD VDD CORE_HOLD sky130_fd_sc_hd__mux2_1

* self-test
xbist VDDT VSS BIST_CLK TEST_CLEAR_N
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ BIST_A3 BIST_A2 BIST_A1 BIST_A0
+ BIST_D15 BIST_D14 BIST_D13 BIST_D12 BIST_D11 BIST_D10 BIST_D9 BIST_D8
+ BIST_D7 BIST_D6 BIST_D5 BIST_D4 BIST_D3 BIST_D2 BIST_D1 BIST_D0
+ BIST_WE BIST_HOLD BIST_PASS
+ hb_bist
