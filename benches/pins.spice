* ----------------------------------------------------------------------------
* pins.spice  Tester drivers and loads on the Hutbit pins
* ----------------------------------------------------------------------------
* Each pin is driven through 50 ohm from a source with 0.2 ns edges, and every
* Q and PASS carry 20 fF. The deck supplies the sources clk_src, we_src,
* hold_src, a0_src to a3_src, d_even_src and d_odd_src, and the supplies. TEST
* is held low, so the self-test stays in reset.

* drivers
rclk  clk_src  clk  50
rwe   we_src   we   50
rhold hold_src hold 50
ra0   a0_src   a0   50
ra1   a1_src   a1   50
ra2   a2_src   a2   50
ra3   a3_src   a3   50
rd0   d_even_src d0  50
rd2   d_even_src d2  50
rd4   d_even_src d4  50
rd6   d_even_src d6  50
rd8   d_even_src d8  50
rd10  d_even_src d10 50
rd12  d_even_src d12 50
rd14  d_even_src d14 50
rd1   d_odd_src  d1  50
rd3   d_odd_src  d3  50
rd5   d_odd_src  d5  50
rd7   d_odd_src  d7  50
rd9   d_odd_src  d9  50
rd11  d_odd_src  d11 50
rd13  d_odd_src  d13 50
rd15  d_odd_src  d15 50
rtest test_src   test 50
vtest test_src   0    0

* loads
cq0  q0  0 20f
cq1  q1  0 20f
cq2  q2  0 20f
cq3  q3  0 20f
cq4  q4  0 20f
cq5  q5  0 20f
cq6  q6  0 20f
cq7  q7  0 20f
cq8  q8  0 20f
cq9  q9  0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
cpass pass 0 20f
