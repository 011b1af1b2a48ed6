lumphase model bench, DTC codes
* =============================================================================
* dtc.sp : DTC delay at every code, loaded as in the loop
* =============================================================================
.include @HEADER@
.include @NETLIST@
.option reltol=1e-3 rshunt=1e10 klu

* -----------------------------------------------------------------------------
* Supply and bias, with the other bias outputs in their loads
* -----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VLO    lo      0  0
XBEN   lo       0 0 vdd vdd en_n_a    sky130_fd_sc_hd__buf_2
XBIAS  vdd 0 en_n_a ib_v2i ib_dtc ib_cp  bias
XLV    ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ v2i input diode
XLC    ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cp input diode
Cw_ib  ib_dtc   0 20f   $ wire estimate, bias to dtc

* -----------------------------------------------------------------------------
* Reference through the kit clock buffers, code through kit buffers
* -----------------------------------------------------------------------------
VREF   ref_src 0  pwl(@REF_PWL@)
RREF   ref_src ref 50
XREF   ref      0 0 vdd vdd ref_buf   sky130_fd_sc_hd__clkbuf_4
XREFL  ref_buf  0 0 vdd vdd clk_ref   sky130_fd_sc_hd__clkbuf_2
Cw_ref ref_buf  0 8f    $ wire estimate, clock buffer to dtc

@CODE_SOURCES@
XBC0   c0       0 0 vdd vdd code_a0   sky130_fd_sc_hd__buf_2
XBC1   c1       0 0 vdd vdd code_a1   sky130_fd_sc_hd__buf_2
XBC2   c2       0 0 vdd vdd code_a2   sky130_fd_sc_hd__buf_2
XBC3   c3       0 0 vdd vdd code_a3   sky130_fd_sc_hd__buf_2
XBC4   c4       0 0 vdd vdd code_a4   sky130_fd_sc_hd__buf_2
XBC5   c5       0 0 vdd vdd code_a5   sky130_fd_sc_hd__buf_2
XBC6   c6       0 0 vdd vdd code_a6   sky130_fd_sc_hd__buf_2
XBC7   c7       0 0 vdd vdd code_a7   sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* DTC with the PFD as its load
* -----------------------------------------------------------------------------
XDTC   vdd 0 ib_dtc ref_buf code_a0 code_a1 code_a2 code_a3 code_a4 code_a5
+      code_a6 code_a7 ref_dly  dtc
XPFD   vdd 0 ref_dly lo up upb dn dnb sign  trim0 trim1 trim2 trim3 trim4 trim5 trim6  pfd
* arbiter trim held at mid-code 64, through kit buffers as from the logic
VTRH   trim_hi  0  {vdd}
XBT0   lo       0 0 vdd vdd trim0     sky130_fd_sc_hd__buf_2
XBT1   lo       0 0 vdd vdd trim1     sky130_fd_sc_hd__buf_2
XBT2   lo       0 0 vdd vdd trim2     sky130_fd_sc_hd__buf_2
XBT3   lo       0 0 vdd vdd trim3     sky130_fd_sc_hd__buf_2
XBT4   lo       0 0 vdd vdd trim4     sky130_fd_sc_hd__buf_2
XBT5   lo       0 0 vdd vdd trim5     sky130_fd_sc_hd__buf_2
XBT6   trim_hi  0 0 vdd vdd trim6     sky130_fd_sc_hd__buf_2
Cw_dly ref_dly  0 3f    $ wire estimate, dtc to pfd

.control
set wr_singlescale
set wr_vecnames
save ref ref_dly
tran 20p @STOP@ 0 20p
wrdata @OUTPUT@ ref ref_dly
.endc
.end
