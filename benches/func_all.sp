* func_all  checkerboard and inverse in all 16 words, schematic array, no hold
.include ../spice/hb_periphery.spice
.include ../spice/hb_array_sch.spice
.include ../spice/hutbit_sch_body.spice
.include ../spice/hb_bist_reset.spice
.include pins.spice
.include ../spice/cells_ic.spice
.include ../spice/latches_ic.spice
.param vhigh={vdd}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* start from the inverse pattern
.param q_even=0 q_odd=1

* stimulus
* Cycle k rises at 10 + 20k ns and addresses word k mod 16; inputs move at 5 + 20k ns.
* Cycles 0-15 write the checkerboard, 16-31 read it, 32-47 write the inverse and
* 48-63 read it.
vclk  clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vhold hold_src 0 dc 0
vwe   we_src   0 pwl(0 {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 965n {vdd} 965.2n 0)
va0   a0_src   0 pulse(0 {vdd} 25n  0.2n 0.2n 19.8n  40n)
va1   a1_src   0 pulse(0 {vdd} 45n  0.2n 0.2n 39.8n  80n)
va2   a2_src   0 pulse(0 {vdd} 85n  0.2n 0.2n 79.8n  160n)
va3   a3_src   0 pulse(0 {vdd} 165n 0.2n 0.2n 159.8n 320n)
vd_e  d_even_src 0 pwl(0n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd}
+ 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd}
+ 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd}
+ 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd}
+ 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd}
+ 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd}
+ 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd}
+ 925n {vdd} 925.2n 0 945n 0 945.2n {vdd})
vd_o  d_odd_src  0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0
+ 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0
+ 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0
+ 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 665n {vdd} 665.2n 0
+ 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0
+ 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0
+ 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0
+ 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0)

.control
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.5n 1286n

* start state
let sample = 0
let sign_even = -1
let sign_odd = 1
.include ../spice/cells_retained.spice
let start_bits = retained_bits
echo "start_bits = $&start_bits"
* linearize starts a new plot, so the count goes on in a shell variable
set start_held = "$&start_bits"

linearize
let half = v(vdd)[0]/2

* read back
* Q is sampled 4 ns after each read's CLK fall, with its latch closed.
let bits_read = 0
let read = 0
while read < 32
  let cycle = 16 + read + 16*floor(read/16)
  let word = read - 16*floor(read/16)
  let inverse = floor(read/16)
  let sample = floor((24n + 20n*cycle)/0.5n + 0.5)
  let bit = 0
  while bit < 16
    let even = 1 - (word + bit - 2*floor((word + bit)/2))
    let want = abs(even - inverse)
    let got = v(q$&bit)[sample] gt half
    let bits_read = bits_read + (got eq want)
    let bit = bit + 1
  end
  let read = read + 1
end
if $start_held = 256
  echo "bits_ok = $&bits_read"
end
.endc
