* ----------------------------------------------------------------------------
* hutbit.spice  Hutbit top level: test mux, periphery and array
* ----------------------------------------------------------------------------
* The deck supplies the view of hb_bist, and the kit cells come from the kit's
* sky130_fd_sc_hd SPICE library.
.include hb_periphery.spice
.include hb_array.spice

.subckt hutbit VDD VSS CLK A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ WE HOLD TEST
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ PASS

.include hutbit_body.spice
.ends hutbit
