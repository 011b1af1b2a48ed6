lumphase loop bench, DTC fit
* =============================================================================
* dtc_fit.sp : reference delay through the DTC at codes 0 and 255
* =============================================================================
.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Simulator options
* -----------------------------------------------------------------------------
* The loop decks run at ngspice's default reltol of 1e-3, ten times looser
* than the project's, so that a corner stays near 20 minutes of one core.
* Over ten pull-in cycles at tt this moved phase errors near 1 ns by 13 ps.
*
* rshunt lets the operating point of the top converge while the mmd's dynamic
* nodes float. Every loop deck takes it, so that the fits and the runs see the
* same circuit. At tt it lowers the v2i's filtered mirror gate by 0.3 mV.
.option reltol=1e-3 rshunt=1e10 klu
@STANDINS@

* -----------------------------------------------------------------------------
* Supply, reference and code
* -----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VLO    lo      0  0
VREF   ref_src 0  pwl(@REF_PWL@)
RREF   ref_src ref 50
VCODE  code    0  pwl(0 0 @CODE_RISE@ 0 @CODE_TOP@ {vdd})

XREF   ref      0 0 vdd vdd ref_buf   sky130_fd_sc_hd__clkbuf_4
XREFL  ref_buf  0 0 vdd vdd clk_ref   sky130_fd_sc_hd__clkbuf_2
Cw_ref ref_buf  0 8f    $ wire estimate, clock buffer to dtc
XBEN   lo       0 0 vdd vdd en_n_a    sky130_fd_sc_hd__buf_2
XBC0   code     0 0 vdd vdd code_a0   sky130_fd_sc_hd__buf_2
XBC1   code     0 0 vdd vdd code_a1   sky130_fd_sc_hd__buf_2
XBC2   code     0 0 vdd vdd code_a2   sky130_fd_sc_hd__buf_2
XBC3   code     0 0 vdd vdd code_a3   sky130_fd_sc_hd__buf_2
XBC4   code     0 0 vdd vdd code_a4   sky130_fd_sc_hd__buf_2
XBC5   code     0 0 vdd vdd code_a5   sky130_fd_sc_hd__buf_2
XBC6   code     0 0 vdd vdd code_a6   sky130_fd_sc_hd__buf_2
XBC7   code     0 0 vdd vdd code_a7   sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Bias, DTC and the PFD as its load
* -----------------------------------------------------------------------------
XBIAS  vdd 0 en_n_a ib_v2i ib_dtc ib_cp  bias
XDTC   vdd 0 ib_dtc ref_buf code_a0 code_a1 code_a2 code_a3 code_a4 code_a5
+      code_a6 code_a7 ref_dly  dtc
XPFD   vdd 0 ref_dly lo up upb dn dnb sign  pfd
Cw_dly ref_dly  0 3f    $ wire estimate, dtc to pfd

.control
set wr_singlescale
set wr_vecnames
save ref ref_dly
tran 10p @STOP@ 0 50p
wrdata dtc_fit.txt ref ref_dly
.endc
.end
