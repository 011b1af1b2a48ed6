* =============================================================================
* mmd.spice : multi-modulus divider, 8 to 31, four 2/3 cells
* =============================================================================
* Needs div23 and the sky130_fd_sc_hd cells or2b_1 and o21a_1.

* -----------------------------------------------------------------------------
* Ratio bit latch, TSPC on the rising edge of clk
* -----------------------------------------------------------------------------
.subckt mmd_latch vdd vss clk d q
XM1  la   d    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ clocked at 150 MHz at most
XM2  lx   clk  la  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM3  lx   d    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4  ly   clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ small clock load, five latches on out
XM5  ly   lx   lb  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM6  lb   clk  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM7  qn   ly   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8  qn   clk  lc  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM9  lc   ly   vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM10 q    qn   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ p wire and cell input, 5 fF, 45 ps at tt (inverter table)
XM11 q    qn   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM12 qn   q    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper, holds while out is stopped
XM13 qn   q    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mmd_latch

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------

.subckt mmd vdd vss in r0 r1 r2 r3 r4 out

* -----------------------------------------------------------------------------
* Ratio latch
* -----------------------------------------------------------------------------
* The cells read their p bits two or more input periods after the rising edge
* of out, and never before it, so the latch is clocked by out itself.
XL0  vdd vss out r0 p0  mmd_latch
XL1  vdd vss out r1 p1  mmd_latch
XL2  vdd vss out r2 p2  mmd_latch
XL3  vdd vss out r3 p3  mmd_latch
XL4  vdd vss out r4 ext mmd_latch

* -----------------------------------------------------------------------------
* 2/3 cell chain
* -----------------------------------------------------------------------------
XC0  vdd vss in     mod1   p0 clk1 mod0  div23
XC1  vdd vss clk1   mod2   p1 clk2 mod1  div23
XC2  vdd vss clk2   mod2x  p2 clk3 mod2  div23
XC3  vdd vss clk3x  vdd    p3 out3  mod3 div23

* -----------------------------------------------------------------------------
* Extension
* -----------------------------------------------------------------------------
* With ext low the third cell ends the chain (8 to 15). The fourth cell is
* then clocked only until its out is low, which is its state at the start of
* a cycle, and is held there with its clock low. clk3 is always low when ext
* changes, so the gate never cuts a clock pulse short.
XX0  mod3  ext           vss vss vdd vdd  mod2x  sky130_fd_sc_hd__or2b_1
XX1  ext   out3   clk3   vss vss vdd vdd  clk3x  sky130_fd_sc_hd__o21a_1

* -----------------------------------------------------------------------------
* Output buffer
* -----------------------------------------------------------------------------
XMB1 outn  mod1  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ light load on mod1
XMB2 outn  mod1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMB3 out   outn  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ latches, PFD, clk_div, 35 fF, 60 ps at tt (inverter table)
XMB4 out   outn  vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
CW1  clk1  vss 2f     $ wire estimate
CW2  clk2  vss 2f     $ wire estimate
CW3  clk3  vss 2f     $ wire estimate
CW4  clk3x vss 1f     $ wire estimate
CW5  mod1  vss 2f     $ wire estimate
CW6  mod2  vss 2f     $ wire estimate
CW7  mod2x vss 1f     $ wire estimate
CW8  mod3  vss 1f     $ wire estimate
CW9  p0    vss 3f     $ wire estimate
CW10 p1    vss 3f     $ wire estimate
CW11 p2    vss 3f     $ wire estimate
CW12 p3    vss 3f     $ wire estimate
CW13 ext   vss 3f     $ wire estimate
CW14 out   vss 3f     $ wire estimate

.ends mmd
