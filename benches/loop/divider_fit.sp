lumphase loop bench, divider fit
* =============================================================================
* divider_fit.sp : mmd input-to-output delay and state at one ratio
* =============================================================================
.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Simulator options
* -----------------------------------------------------------------------------
* The loop decks run at reltol 1e-3, ten times looser than the project's,
* so that a corner stays near 35 minutes of one core. This line follows the
* header and overrides its reltol, because ngspice keeps the last value set.
*
* rshunt lets the operating point of the top converge while the mmd's dynamic
* nodes float. Every loop deck takes it, so that the fits and the runs see the
* same circuit. At tt it lowers the v2i's filtered mirror gate by 0.3 mV.
.option reltol=@RELTOL@ rshunt=1e10 klu
.include @ROOT@/cir/mmd.spice

* -----------------------------------------------------------------------------
* Supply, clock as from the ring tap, ratio
* -----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VLO    lo      0  0
VHI    hi      0  {vdd}
VCLK   clk_src 0  pulse(0 {vdd} 0.2n 50p 50p @HALF@ @PERIOD@)
XCI    clk_src  0 0 vdd vdd clk_n     sky130_fd_sc_hd__inv_2
XCB    clk_n    0 0 vdd vdd clk       sky130_fd_sc_hd__buf_2
Cw_clk clk      0 4f    $ wire estimate, ring tap to mmd

XBR0   @RATIO0@  0 0 vdd vdd ratio_a0  sky130_fd_sc_hd__buf_2
XBR1   @RATIO1@  0 0 vdd vdd ratio_a1  sky130_fd_sc_hd__buf_2
XBR2   @RATIO2@  0 0 vdd vdd ratio_a2  sky130_fd_sc_hd__buf_2
XBR3   @RATIO3@  0 0 vdd vdd ratio_a3  sky130_fd_sc_hd__buf_2
XBR4   @RATIO4@  0 0 vdd vdd ratio_a4  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Divider with its PFD and logic loads
* -----------------------------------------------------------------------------
XMMD   vdd 0 clk ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_a4 fb  mmd
Cw_fb  fb       0 4f    $ wire estimate, mmd to pfd and buffer
XBDV   fb       0 0 vdd vdd clk_div   sky130_fd_sc_hd__buf_2
XLD    fb lo lo 0 0 vdd vdd fb_q  sky130_fd_sc_hd__dfrtp_1   $ the pfd's feedback flop

.control
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 50p
wrdata divider_fit.txt all
.endc
.end
