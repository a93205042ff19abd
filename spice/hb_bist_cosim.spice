* ----------------------------------------------------------------------------
* hb_bist_cosim.spice  Self-test RTL in Icarus through d_cosim
* ----------------------------------------------------------------------------
* Runs from build/cosim, where scripts/cosim.tcl compiles rtl/hb_bist.sv into
* hb_bist.vvp and copies the kit cells. d_cosim hands Icarus the module's ports
* in declaration order, vectors from the most significant bit.

.subckt hb_bist VDD VSS CLK TEST
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ WE HOLD PASS

* inputs at VDD/2
ain [%vd(CLK VSS) %vd(TEST VSS)
+    %vd(Q15 VSS) %vd(Q14 VSS) %vd(Q13 VSS) %vd(Q12 VSS) %vd(Q11 VSS) %vd(Q10 VSS)
+    %vd(Q9 VSS)  %vd(Q8 VSS)  %vd(Q7 VSS)  %vd(Q6 VSS)  %vd(Q5 VSS)  %vd(Q4 VSS)
+    %vd(Q3 VSS)  %vd(Q2 VSS)  %vd(Q1 VSS)  %vd(Q0 VSS)]
+   [clk_l test_l q15_l q14_l q13_l q12_l q11_l q10_l q9_l q8_l
+    q7_l q6_l q5_l q4_l q3_l q2_l q1_l q0_l]
+   hb_bist_adc

* self-test RTL
abist [clk_l test_l q15_l q14_l q13_l q12_l q11_l q10_l q9_l q8_l
+      q7_l q6_l q5_l q4_l q3_l q2_l q1_l q0_l]
+     [a3_l a2_l a1_l a0_l
+      d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l
+      d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+      we_l hold_l pass_l]
+     hb_bist_rtl

* outputs
aout [a3_l a2_l a1_l a0_l
+     d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l
+     d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+     we_l hold_l pass_l]
+    [a3_r a2_r a1_r a0_r
+     d15_r d14_r d13_r d12_r d11_r d10_r d9_r d8_r
+     d7_r d6_r d5_r d4_r d3_r d2_r d1_r d0_r
+     we_r hold_r pass_r]
+    hb_bist_dac

* The bridges and d_cosim default to 1 ns each, and are cut to 1 ps so that the
* launch delay comes from the kit cells below.
.model hb_bist_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model hb_bist_rtl d_cosim   simulation="ivlng" sim_args=["hb_bist.vvp"] delay=1p
.model hb_bist_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                             t_rise=0.2n t_fall=0.2n

* output stages
* The RTL launches on the falling CLK edge with no delay. The routed self-test
* meets the memory's 1.5 ns input hold with three or four dlygate4sd3_1 on each
* output, so three of them stand in here ahead of the buf_2 driver.

* address
xa3_0   a3_r    VSS VSS VDD VDD a3_1    sky130_fd_sc_hd__dlygate4sd3_1
xa3_1   a3_1    VSS VSS VDD VDD a3_2    sky130_fd_sc_hd__dlygate4sd3_1
xa3_2   a3_2    VSS VSS VDD VDD a3_3    sky130_fd_sc_hd__dlygate4sd3_1
xa3     a3_3    VSS VSS VDD VDD A3      sky130_fd_sc_hd__buf_2
xa2_0   a2_r    VSS VSS VDD VDD a2_1    sky130_fd_sc_hd__dlygate4sd3_1
xa2_1   a2_1    VSS VSS VDD VDD a2_2    sky130_fd_sc_hd__dlygate4sd3_1
xa2_2   a2_2    VSS VSS VDD VDD a2_3    sky130_fd_sc_hd__dlygate4sd3_1
xa2     a2_3    VSS VSS VDD VDD A2      sky130_fd_sc_hd__buf_2
xa1_0   a1_r    VSS VSS VDD VDD a1_1    sky130_fd_sc_hd__dlygate4sd3_1
xa1_1   a1_1    VSS VSS VDD VDD a1_2    sky130_fd_sc_hd__dlygate4sd3_1
xa1_2   a1_2    VSS VSS VDD VDD a1_3    sky130_fd_sc_hd__dlygate4sd3_1
xa1     a1_3    VSS VSS VDD VDD A1      sky130_fd_sc_hd__buf_2
xa0_0   a0_r    VSS VSS VDD VDD a0_1    sky130_fd_sc_hd__dlygate4sd3_1
xa0_1   a0_1    VSS VSS VDD VDD a0_2    sky130_fd_sc_hd__dlygate4sd3_1
xa0_2   a0_2    VSS VSS VDD VDD a0_3    sky130_fd_sc_hd__dlygate4sd3_1
xa0     a0_3    VSS VSS VDD VDD A0      sky130_fd_sc_hd__buf_2

* data
xd15_0  d15_r   VSS VSS VDD VDD d15_1   sky130_fd_sc_hd__dlygate4sd3_1
xd15_1  d15_1   VSS VSS VDD VDD d15_2   sky130_fd_sc_hd__dlygate4sd3_1
xd15_2  d15_2   VSS VSS VDD VDD d15_3   sky130_fd_sc_hd__dlygate4sd3_1
xd15    d15_3   VSS VSS VDD VDD D15     sky130_fd_sc_hd__buf_2
xd14_0  d14_r   VSS VSS VDD VDD d14_1   sky130_fd_sc_hd__dlygate4sd3_1
xd14_1  d14_1   VSS VSS VDD VDD d14_2   sky130_fd_sc_hd__dlygate4sd3_1
xd14_2  d14_2   VSS VSS VDD VDD d14_3   sky130_fd_sc_hd__dlygate4sd3_1
xd14    d14_3   VSS VSS VDD VDD D14     sky130_fd_sc_hd__buf_2
xd13_0  d13_r   VSS VSS VDD VDD d13_1   sky130_fd_sc_hd__dlygate4sd3_1
xd13_1  d13_1   VSS VSS VDD VDD d13_2   sky130_fd_sc_hd__dlygate4sd3_1
xd13_2  d13_2   VSS VSS VDD VDD d13_3   sky130_fd_sc_hd__dlygate4sd3_1
xd13    d13_3   VSS VSS VDD VDD D13     sky130_fd_sc_hd__buf_2
xd12_0  d12_r   VSS VSS VDD VDD d12_1   sky130_fd_sc_hd__dlygate4sd3_1
xd12_1  d12_1   VSS VSS VDD VDD d12_2   sky130_fd_sc_hd__dlygate4sd3_1
xd12_2  d12_2   VSS VSS VDD VDD d12_3   sky130_fd_sc_hd__dlygate4sd3_1
xd12    d12_3   VSS VSS VDD VDD D12     sky130_fd_sc_hd__buf_2
xd11_0  d11_r   VSS VSS VDD VDD d11_1   sky130_fd_sc_hd__dlygate4sd3_1
xd11_1  d11_1   VSS VSS VDD VDD d11_2   sky130_fd_sc_hd__dlygate4sd3_1
xd11_2  d11_2   VSS VSS VDD VDD d11_3   sky130_fd_sc_hd__dlygate4sd3_1
xd11    d11_3   VSS VSS VDD VDD D11     sky130_fd_sc_hd__buf_2
xd10_0  d10_r   VSS VSS VDD VDD d10_1   sky130_fd_sc_hd__dlygate4sd3_1
xd10_1  d10_1   VSS VSS VDD VDD d10_2   sky130_fd_sc_hd__dlygate4sd3_1
xd10_2  d10_2   VSS VSS VDD VDD d10_3   sky130_fd_sc_hd__dlygate4sd3_1
xd10    d10_3   VSS VSS VDD VDD D10     sky130_fd_sc_hd__buf_2
xd9_0   d9_r    VSS VSS VDD VDD d9_1    sky130_fd_sc_hd__dlygate4sd3_1
xd9_1   d9_1    VSS VSS VDD VDD d9_2    sky130_fd_sc_hd__dlygate4sd3_1
xd9_2   d9_2    VSS VSS VDD VDD d9_3    sky130_fd_sc_hd__dlygate4sd3_1
xd9     d9_3    VSS VSS VDD VDD D9      sky130_fd_sc_hd__buf_2
xd8_0   d8_r    VSS VSS VDD VDD d8_1    sky130_fd_sc_hd__dlygate4sd3_1
xd8_1   d8_1    VSS VSS VDD VDD d8_2    sky130_fd_sc_hd__dlygate4sd3_1
xd8_2   d8_2    VSS VSS VDD VDD d8_3    sky130_fd_sc_hd__dlygate4sd3_1
xd8     d8_3    VSS VSS VDD VDD D8      sky130_fd_sc_hd__buf_2
xd7_0   d7_r    VSS VSS VDD VDD d7_1    sky130_fd_sc_hd__dlygate4sd3_1
xd7_1   d7_1    VSS VSS VDD VDD d7_2    sky130_fd_sc_hd__dlygate4sd3_1
xd7_2   d7_2    VSS VSS VDD VDD d7_3    sky130_fd_sc_hd__dlygate4sd3_1
xd7     d7_3    VSS VSS VDD VDD D7      sky130_fd_sc_hd__buf_2
xd6_0   d6_r    VSS VSS VDD VDD d6_1    sky130_fd_sc_hd__dlygate4sd3_1
xd6_1   d6_1    VSS VSS VDD VDD d6_2    sky130_fd_sc_hd__dlygate4sd3_1
xd6_2   d6_2    VSS VSS VDD VDD d6_3    sky130_fd_sc_hd__dlygate4sd3_1
xd6     d6_3    VSS VSS VDD VDD D6      sky130_fd_sc_hd__buf_2
xd5_0   d5_r    VSS VSS VDD VDD d5_1    sky130_fd_sc_hd__dlygate4sd3_1
xd5_1   d5_1    VSS VSS VDD VDD d5_2    sky130_fd_sc_hd__dlygate4sd3_1
xd5_2   d5_2    VSS VSS VDD VDD d5_3    sky130_fd_sc_hd__dlygate4sd3_1
xd5     d5_3    VSS VSS VDD VDD D5      sky130_fd_sc_hd__buf_2
xd4_0   d4_r    VSS VSS VDD VDD d4_1    sky130_fd_sc_hd__dlygate4sd3_1
xd4_1   d4_1    VSS VSS VDD VDD d4_2    sky130_fd_sc_hd__dlygate4sd3_1
xd4_2   d4_2    VSS VSS VDD VDD d4_3    sky130_fd_sc_hd__dlygate4sd3_1
xd4     d4_3    VSS VSS VDD VDD D4      sky130_fd_sc_hd__buf_2
xd3_0   d3_r    VSS VSS VDD VDD d3_1    sky130_fd_sc_hd__dlygate4sd3_1
xd3_1   d3_1    VSS VSS VDD VDD d3_2    sky130_fd_sc_hd__dlygate4sd3_1
xd3_2   d3_2    VSS VSS VDD VDD d3_3    sky130_fd_sc_hd__dlygate4sd3_1
xd3     d3_3    VSS VSS VDD VDD D3      sky130_fd_sc_hd__buf_2
xd2_0   d2_r    VSS VSS VDD VDD d2_1    sky130_fd_sc_hd__dlygate4sd3_1
xd2_1   d2_1    VSS VSS VDD VDD d2_2    sky130_fd_sc_hd__dlygate4sd3_1
xd2_2   d2_2    VSS VSS VDD VDD d2_3    sky130_fd_sc_hd__dlygate4sd3_1
xd2     d2_3    VSS VSS VDD VDD D2      sky130_fd_sc_hd__buf_2
xd1_0   d1_r    VSS VSS VDD VDD d1_1    sky130_fd_sc_hd__dlygate4sd3_1
xd1_1   d1_1    VSS VSS VDD VDD d1_2    sky130_fd_sc_hd__dlygate4sd3_1
xd1_2   d1_2    VSS VSS VDD VDD d1_3    sky130_fd_sc_hd__dlygate4sd3_1
xd1     d1_3    VSS VSS VDD VDD D1      sky130_fd_sc_hd__buf_2
xd0_0   d0_r    VSS VSS VDD VDD d0_1    sky130_fd_sc_hd__dlygate4sd3_1
xd0_1   d0_1    VSS VSS VDD VDD d0_2    sky130_fd_sc_hd__dlygate4sd3_1
xd0_2   d0_2    VSS VSS VDD VDD d0_3    sky130_fd_sc_hd__dlygate4sd3_1
xd0     d0_3    VSS VSS VDD VDD D0      sky130_fd_sc_hd__buf_2

* controls and verdict
xwe_0   we_r    VSS VSS VDD VDD we_1    sky130_fd_sc_hd__dlygate4sd3_1
xwe_1   we_1    VSS VSS VDD VDD we_2    sky130_fd_sc_hd__dlygate4sd3_1
xwe_2   we_2    VSS VSS VDD VDD we_3    sky130_fd_sc_hd__dlygate4sd3_1
xwe     we_3    VSS VSS VDD VDD WE      sky130_fd_sc_hd__buf_2
xhold_0 hold_r  VSS VSS VDD VDD hold_1  sky130_fd_sc_hd__dlygate4sd3_1
xhold_1 hold_1  VSS VSS VDD VDD hold_2  sky130_fd_sc_hd__dlygate4sd3_1
xhold_2 hold_2  VSS VSS VDD VDD hold_3  sky130_fd_sc_hd__dlygate4sd3_1
xhold   hold_3  VSS VSS VDD VDD HOLD    sky130_fd_sc_hd__buf_2
xpass_0 pass_r  VSS VSS VDD VDD pass_1  sky130_fd_sc_hd__dlygate4sd3_1
xpass_1 pass_1  VSS VSS VDD VDD pass_2  sky130_fd_sc_hd__dlygate4sd3_1
xpass_2 pass_2  VSS VSS VDD VDD pass_3  sky130_fd_sc_hd__dlygate4sd3_1
xpass   pass_3  VSS VSS VDD VDD PASS    sky130_fd_sc_hd__buf_2

.ends hb_bist
