divider bench: mmd at 1.2 GHz over ratios 10 to 17, held and alternating
* =============================================================================
* divider.sp : mmd ratio sequence and power bench
* =============================================================================
.include cir/mmd.spice

* Counting needs edges to a few ps, and reltol 1e-3 moves the delay by under
* 1 ps against 1e-4 while running 2.6 times faster. The runs start from zero
* (uic) as at power-up, and the first two cycles are not counted.
*
* The stimulus's XSPICE parts would make ngspice cut trtol to 1, which holds
* every step to the kit edges' finest detail. xtrtol keeps the analog default
* of 7, and the step limit is 40 ps, 21 points an input cycle. Against trtol 1
* and 15 ps this takes 40 % fewer iterations at tt, gives the same counts and
* supply power, and puts the output delay 3 ps later.
.option reltol=1e-3 klu

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vmmd vddm 0 {vdd}

* -----------------------------------------------------------------------------
* Input clock, driven as from the ring clock tap
* -----------------------------------------------------------------------------
Vclk src  0 pulse(0 {vdd} 0 50p 50p 0.3667n 0.8333n)
XCI  src  0 0 vdd vdd clkn sky130_fd_sc_hd__inv_2
XCB  clkn 0 0 vdd vdd in   sky130_fd_sc_hd__buf_2
CWI  in   0 5f        $ wire estimate, ring to divider

* -----------------------------------------------------------------------------
* Divider and its loads
* -----------------------------------------------------------------------------
* The fb pin of the PFD drives only the clock of its fb flip-flop, so that
* flip-flop stands in for the whole PFD. With the PFD itself the run takes
* twice as long.
XDUT vddm 0 in r0 r1 r2 r3 r4 out mmd
CWO  out  0 10f       $ wire estimate, divider to PFD and logic
XFB  out  vdd vdd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfrtp_1
XKC  out  0 0 vdd vdd clkdiv sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Ratio sequence, standing in for the accumulator
* -----------------------------------------------------------------------------
* A cycle counter on clkdiv addresses one table per ratio bit, and a register
* on clkdiv drives the bits right after every rising edge of out. Entries
* 0 to 2 ask 16, then each ratio 10 to 17 is held for three cycles, then
* N and N + 1 alternate for four cycles for each N from 10 to 16.
AKC  [clkdiv] [dclk] tologic
AHI  one high

ACT0 one dclk null null c0 c0n count
ACT1 one c0n  null null c1 c1n count
ACT2 one c1n  null null c2 c2n count
ACT3 one c2n  null null c3 c3n count
ACT4 one c3n  null null c4 c4n count
ACT5 one c4n  null null c5 c5n count

ATB0 [c0 c1 c2 c3 c4 c5] [n0] table0
ATB1 [c0 c1 c2 c3 c4 c5] [n1] table1
ATB2 [c0 c1 c2 c3 c4 c5] [n2] table2
ATB3 [c0 c1 c2 c3 c4 c5] [n3] table3
ATB4 [c0 c1 c2 c3 c4 c5] [n4] table4

ARG0 n0 dclk null null q0 q0n bit_low
ARG1 n1 dclk null null q1 q1n bit_low
ARG2 n2 dclk null null q2 q2n bit_low
ARG3 n3 dclk null null q3 q3n bit_low
ARG4 n4 dclk null null q4 q4n bit_high
AOUT [q0 q1 q2 q3 q4] [s0 s1 s2 s3 s4] fromlogic

XR0  s0 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2
XR1  s1 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
XR2  s2 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
XR3  s3 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
XR4  s4 0 0 vdd vdd r4 sky130_fd_sc_hd__buf_2

.model tologic   adc_bridge(in_low=0.8 in_high=1.0 rise_delay=20p fall_delay=20p)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model high      d_pullup(load=0)
.model count     d_tff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=20p fall_delay=20p)
.model bit_low   d_dff(clk_delay=300p set_delay=300p reset_delay=300p ic=0 rise_delay=20p fall_delay=20p)
.model bit_high  d_dff(clk_delay=300p set_delay=300p reset_delay=300p ic=1 rise_delay=20p fall_delay=20p)
.model table0    d_genlut(rise_delay=[50p] fall_delay=[50p] input_delay=[10p 10p 10p 10p 10p 10p] table_values="0000001110001110001110001110101101001011010010110100101000000000")
.model table1    d_genlut(rise_delay=[50p] fall_delay=[50p] input_delay=[10p 10p 10p 10p 10p 10p] table_values="0001111110000001111110000001111101000000101111110100000000000000")
.model table2    d_genlut(rise_delay=[50p] fall_delay=[50p] input_delay=[10p 10p 10p 10p 10p 10p] table_values="0000000001111111111110000000000010111111111111110100000000000000")
.model table3    d_genlut(rise_delay=[50p] fall_delay=[50p] input_delay=[10p 10p 10p 10p 10p 10p] table_values="0001111111111111111110000001111111111111111111110100000000000000")
.model table4    d_genlut(rise_delay=[50p] fall_delay=[50p] input_delay=[10p 10p 10p 10p 10p 10p] table_values="1110000000000000000001111110000000000000000000001011111111111111")

.save v(in) v(out) v(xdut.clk1) v(r0) v(r1) v(r2) v(r3) v(r4) v(vddm) i(vmmd)
.tran 15p 10n

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
let vs = @vdd[dc]

* -----------------------------------------------------------------------------
* Ratio sequence at 1.2 GHz
* -----------------------------------------------------------------------------
tran 15p 675n 0 40p uic
let ratio = (v(r0) + 2*v(r1) + 4*v(r2) + 8*v(r3) + 16*v(r4))/vs
wrdata divider-sequence.txt v(in) v(out) v(xdut.clk1) ratio
destroy all

* -----------------------------------------------------------------------------
* Supply power at 800 MHz, ratio 16
* -----------------------------------------------------------------------------
alter @vclk[pulse] = [ 0 $&vs 0 50p 50p 0.575n 1.25n ]
tran 15p 80n 0 40p uic
wrdata divider-power.txt v(out) v(vddm) i(vmmd)
.endc
.end
