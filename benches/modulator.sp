modulator : accumulator and DTC code in Icarus through d_cosim
* =============================================================================
* modulator.sp : fractional modulator run in Icarus through d_cosim
* =============================================================================
.param vdd=1.8

* -----------------------------------------------------------------------------
* Supply, clock and reset
* -----------------------------------------------------------------------------
Vdd   vdd     0  {vdd}
Vclk  clk_src 0  pulse(0 {vdd} 60n 100p 100p 9.9n 20n)
Vrst  rst_src 0  pwl(0 {vdd} 2n {vdd} 2.1n 0 50n 0 50.1n {vdd})
Xclk  clk_src 0 0 vdd vdd clk_div sky130_fd_sc_hd__buf_2
Xrst  rst_src 0 0 vdd vdd rst_n   sky130_fd_sc_hd__buf_2
Cclk  clk_div 0  5f  $ wire estimate
Crst  rst_n   0  5f  $ wire estimate

* -----------------------------------------------------------------------------
* Logic, 666.67 MHz channel (13 + 1/3) with G = 150.0 (2400 in 8.4)
* -----------------------------------------------------------------------------
* Reset is asserted at 2 ns rather than at time 0, because a reset input that
* starts low gives Icarus no falling edge and the state would stay unknown.
Ain   [clk_div rst_n] [d_clk d_rst] bridge_in
Acore [d_clk d_rst] [d_r4 d_r3 d_r2 d_r1 d_r0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] modulator_vvp
Aout  [d_r4 d_r3 d_r2 d_r1 d_r0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+     [a_r4 a_r3 a_r2 a_r1 a_r0 a_c7 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0] bridge_out

.model bridge_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model modulator_vvp d_cosim (simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/modulator.vvp" "+nint=13" "+frac_num=1" "+frac_den=3" "+dtc_gain=2400"])

* -----------------------------------------------------------------------------
* Kit buffers to the mmd and the DTC
* -----------------------------------------------------------------------------
Xo_r4  a_r4  0 0 vdd vdd ratio4 sky130_fd_sc_hd__buf_2
Xo_r3  a_r3  0 0 vdd vdd ratio3 sky130_fd_sc_hd__buf_2
Xo_r2  a_r2  0 0 vdd vdd ratio2 sky130_fd_sc_hd__buf_2
Xo_r1  a_r1  0 0 vdd vdd ratio1 sky130_fd_sc_hd__buf_2
Xo_r0  a_r0  0 0 vdd vdd ratio0 sky130_fd_sc_hd__buf_2
Xo_c7  a_c7  0 0 vdd vdd code7  sky130_fd_sc_hd__buf_2
Xo_c6  a_c6  0 0 vdd vdd code6  sky130_fd_sc_hd__buf_2
Xo_c5  a_c5  0 0 vdd vdd code5  sky130_fd_sc_hd__buf_2
Xo_c4  a_c4  0 0 vdd vdd code4  sky130_fd_sc_hd__buf_2
Xo_c3  a_c3  0 0 vdd vdd code3  sky130_fd_sc_hd__buf_2
Xo_c2  a_c2  0 0 vdd vdd code2  sky130_fd_sc_hd__buf_2
Xo_c1  a_c1  0 0 vdd vdd code1  sky130_fd_sc_hd__buf_2
Xo_c0  a_c0  0 0 vdd vdd code0  sky130_fd_sc_hd__buf_2

Cw_r4  ratio4 0 5f  $ wire estimate
Cw_r3  ratio3 0 5f  $ wire estimate
Cw_r2  ratio2 0 5f  $ wire estimate
Cw_r1  ratio1 0 5f  $ wire estimate
Cw_r0  ratio0 0 5f  $ wire estimate
Cw_c7  code7  0 5f  $ wire estimate
Cw_c6  code6  0 5f  $ wire estimate
Cw_c5  code5  0 5f  $ wire estimate
Cw_c4  code4  0 5f  $ wire estimate
Cw_c3  code3  0 5f  $ wire estimate
Cw_c2  code2  0 5f  $ wire estimate
Cw_c1  code1  0 5f  $ wire estimate
Cw_c0  code0  0 5f  $ wire estimate

* -----------------------------------------------------------------------------
* Sequence over nine divider cycles
* -----------------------------------------------------------------------------
.control
set num_threads=1
tran 10p 240n 0 10p
linearize
let level = v(vdd)[0] / 2
let ratio = (v(ratio4) gt level)*16 + (v(ratio3) gt level)*8 + (v(ratio2) gt level)*4 + (v(ratio1) gt level)*2 + (v(ratio0) gt level)*1
let code  = (v(code7) gt level)*128 + (v(code6) gt level)*64 + (v(code5) gt level)*32 + (v(code4) gt level)*16 + (v(code3) gt level)*8 + (v(code2) gt level)*4 + (v(code1) gt level)*2 + (v(code0) gt level)*1

* cycle 0 is reset with the clock still, then 10 ns after each rising edge
let ratio_c0 = ratio[4000]
let code_c0  = code[4000]
let ratio_c1 = ratio[7000]
let code_c1  = code[7000]
let ratio_c2 = ratio[9000]
let code_c2  = code[9000]
let ratio_c3 = ratio[11000]
let code_c3  = code[11000]
let ratio_c4 = ratio[13000]
let code_c4  = code[13000]
let ratio_c5 = ratio[15000]
let code_c5  = code[15000]
let ratio_c6 = ratio[17000]
let code_c6  = code[17000]
let ratio_c7 = ratio[19000]
let code_c7  = code[19000]
let ratio_c8 = ratio[21000]
let code_c8  = code[21000]
let ratio_c9 = ratio[23000]
let code_c9  = code[23000]

* expected sequence from the Python reference
let misses = 0
let misses = misses + (ratio_c0 ne 13) + (code_c0 ne 0)
let misses = misses + (ratio_c1 ne 13) + (code_c1 ne 150)
let misses = misses + (ratio_c2 ne 13) + (code_c2 ne 100)
let misses = misses + (ratio_c3 ne 14) + (code_c3 ne 50)
let misses = misses + (ratio_c4 ne 13) + (code_c4 ne 150)
let misses = misses + (ratio_c5 ne 13) + (code_c5 ne 100)
let misses = misses + (ratio_c6 ne 14) + (code_c6 ne 50)
let misses = misses + (ratio_c7 ne 13) + (code_c7 ne 150)
let misses = misses + (ratio_c8 ne 13) + (code_c8 ne 100)
let misses = misses + (ratio_c9 ne 14) + (code_c9 ne 50)
let sequence_ok = misses eq 0

print ratio_c0 ratio_c1 ratio_c2 ratio_c3 ratio_c4 ratio_c5 ratio_c6 ratio_c7 ratio_c8 ratio_c9
print code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 code_c7 code_c8 code_c9
print sequence_ok

* clk_div to the buffered outputs at edge 3 (13 to 14, 100 to 50)
meas tran ratio_delay_s trig v(clk_div) val=$&level rise=3 targ v(ratio1) val=$&level rise=1
meas tran code_delay_s  trig v(clk_div) val=$&level rise=3 targ v(code1)  val=$&level rise=2
let ratio_delay_ps = ratio_delay_s * 1e12
let code_delay_ps  = code_delay_s * 1e12
print ratio_delay_ps code_delay_ps
.endc

.end
