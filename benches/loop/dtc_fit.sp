lumphase loop bench, DTC fit
* =============================================================================
* dtc_fit.sp : reference delay through the DTC across its codes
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
@STANDINS@

* -----------------------------------------------------------------------------
* Supply, reference and code
* -----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VLO    lo      0  0
VREF   ref_src 0  pwl(@REF_PWL@)
RREF   ref_src ref 50
VC0    code0   0  pwl(@CODE0_PWL@)
VC1    code1   0  pwl(@CODE1_PWL@)
VC2    code2   0  pwl(@CODE2_PWL@)
VC3    code3   0  pwl(@CODE3_PWL@)
VC4    code4   0  pwl(@CODE4_PWL@)
VC5    code5   0  pwl(@CODE5_PWL@)
VC6    code6   0  pwl(@CODE6_PWL@)
VC7    code7   0  pwl(@CODE7_PWL@)

XREF   ref      0 0 vdd vdd ref_buf   sky130_fd_sc_hd__clkbuf_4
XREFL  ref_buf  0 0 vdd vdd clk_ref   sky130_fd_sc_hd__clkbuf_2
Cw_ref ref_buf  0 8f    $ wire estimate, clock buffer to dtc
XBEN   lo       0 0 vdd vdd en_n_a    sky130_fd_sc_hd__buf_2
XBC0   code0    0 0 vdd vdd code_a0   sky130_fd_sc_hd__buf_2
XBC1   code1    0 0 vdd vdd code_a1   sky130_fd_sc_hd__buf_2
XBC2   code2    0 0 vdd vdd code_a2   sky130_fd_sc_hd__buf_2
XBC3   code3    0 0 vdd vdd code_a3   sky130_fd_sc_hd__buf_2
XBC4   code4    0 0 vdd vdd code_a4   sky130_fd_sc_hd__buf_2
XBC5   code5    0 0 vdd vdd code_a5   sky130_fd_sc_hd__buf_2
XBC6   code6    0 0 vdd vdd code_a6   sky130_fd_sc_hd__buf_2
XBC7   code7    0 0 vdd vdd code_a7   sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Bias, DTC, and the PFD and window monitor as their loads
* -----------------------------------------------------------------------------
* fb follows each reference edge by half a period, so the PFD clears every
* cycle as it does in lock.
VFB    fb_src  0  pwl(@FB_PWL@)
XBFB   fb_src   0 0 vdd vdd fb        sky130_fd_sc_hd__buf_2
VVC    vctrl   0  0.85
XBIAS  vdd 0 en_n_a ib_v2i ib_dtc ib_cp  bias
XDTC   vdd 0 ib_dtc ref_buf code_a0 code_a1 code_a2 code_a3 code_a4 code_a5
+      code_a6 code_a7 ref_dly  dtc
XPFD   vdd 0 ref_dly fb up upb dn dnb sign  pfd
XVWIN  vdd 0 ref_buf vctrl win_hi win_lo  vwin
Cw_dly ref_dly  0 3f    $ wire estimate, dtc to pfd
Cw_fb  fb       0 4f    $ wire estimate, mmd to pfd and buffer

.control
set wr_singlescale
set wr_vecnames
save ref ref_dly
tran 10p @STOP@ 0 @TMAX@
wrdata dtc_fit.txt ref ref_dly
.endc
.end
