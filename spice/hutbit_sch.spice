* ----------------------------------------------------------------------------
* hutbit_sch.spice  Hutbit top level on the schematic array
* ----------------------------------------------------------------------------
* Typed by scripts/hb_netlists.tcl; edit the script, not this file.
.include hb_periphery.spice
.include hb_array_sch.spice

.subckt hutbit_sch VDD VSS CLK A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ WE HOLD TEST
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ PASS

.include hutbit_sch_body.spice
.ends hutbit_sch
