lumphase model bench, arbiter mismatch samples in one transient
* =============================================================================
* arbiter_samples.sp : one arbiter sample per instance, one error each cycle
* =============================================================================
.include @HEADER@
.include @NETLIST@
.option reltol=1e-3 rshunt=1e10 klu

* -----------------------------------------------------------------------------
* One sample: bias, buffered edges, PFD, pump and trim buffers
* -----------------------------------------------------------------------------
* The kit draws a fresh mismatch for every device of every instance, in the
* order of the instance lines. Keep the element order of arbiter.sp, so that
* the first instance draws as a single-sample deck at the same seed does.
.subckt arbiter_sample vdd lo hi_src icp0_src icp1_src ref_src fb_src
+      trim_s0 trim_s1 trim_s2 trim_s3 trim_s4 trim_s5 trim_s6 ref_dly fb up dn sign
XBEN   lo       0 0 vdd vdd en_n_a    sky130_fd_sc_hd__buf_2
XBIAS  vdd 0 en_n_a ib_v2i ib_dtc ib_cp  bias
XLV    ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ v2i input diode
XLD    ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
Cw_ic  ib_cp    0 20f   $ wire estimate, bias to cp

RREF   ref_src refr 50
XRB1   refr     0 0 vdd vdd refc      sky130_fd_sc_hd__clkbuf_2
XRB2   refc     0 0 vdd vdd ref_dly   sky130_fd_sc_hd__buf_2
Cw_dly ref_dly  0 3f    $ wire estimate, dtc to pfd

RFB    fb_src  fbr 50
XFB1   fbr      0 0 vdd vdd fbc       sky130_fd_sc_hd__clkbuf_2
XFB2   fbc      0 0 vdd vdd fb        sky130_fd_sc_hd__buf_2
Cw_fb  fb       0 4f    $ wire estimate, mmd to pfd and buffer
XBDV   fb       0 0 vdd vdd clk_div   sky130_fd_sc_hd__buf_2

XPFD   vdd 0 ref_dly fb up upb dn dnb sign  trim0 trim1 trim2 trim3 trim4 trim5 trim6  pfd
Cwu    up       0 2f    $ wire estimate, pfd to cp
Cwd    dn       0 2f    $ wire estimate, pfd to cp
XDS    sign     0 0 vdd vdd sign_l    sky130_fd_sc_hd__buf_2
XBI0   icp0_src 0 0 vdd vdd icp0      sky130_fd_sc_hd__buf_2
XBI1   icp1_src 0 0 vdd vdd icp1      sky130_fd_sc_hd__buf_2
XBEC   hi_src   0 0 vdd vdd en        sky130_fd_sc_hd__buf_2
XCP    vdd 0 up upb dn dnb ib_cp icp0 icp1 en out  cp
VOUT   out      0  @VCTRL@

XBT0   trim_s0  0 0 vdd vdd trim0     sky130_fd_sc_hd__buf_2
XBT1   trim_s1  0 0 vdd vdd trim1     sky130_fd_sc_hd__buf_2
XBT2   trim_s2  0 0 vdd vdd trim2     sky130_fd_sc_hd__buf_2
XBT3   trim_s3  0 0 vdd vdd trim3     sky130_fd_sc_hd__buf_2
XBT4   trim_s4  0 0 vdd vdd trim4     sky130_fd_sc_hd__buf_2
XBT5   trim_s5  0 0 vdd vdd trim5     sky130_fd_sc_hd__buf_2
XBT6   trim_s6  0 0 vdd vdd trim6     sky130_fd_sc_hd__buf_2
.ends arbiter_sample

* -----------------------------------------------------------------------------
* Supply, shared reference and pump code @ICP_CODE@
* -----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VLO    lo      0  0
VHI    hi_src  0  {vdd}
VREF   ref_src 0  pwl(@REF_PWL@)

* -----------------------------------------------------------------------------
* Divider edge and trim code of each sample
* -----------------------------------------------------------------------------
@SOURCES@

* -----------------------------------------------------------------------------
* Samples
* -----------------------------------------------------------------------------
@INSTANCES@
@BREAKPOINTS@

.control
set wr_singlescale
set wr_vecnames
save @VECTORS@
tran 10p @STOP@ 0 200p
wrdata @OUTPUT@ @VECTORS@
.endc
.end
