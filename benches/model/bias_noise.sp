lumphase model bench, bias noise
* =============================================================================
* bias_noise.sp : noise of the ring's bias lines referred to vctrl
* =============================================================================
.include @HEADER@
.include @NETLIST@
.option rshunt=1e10

* -----------------------------------------------------------------------------
* Bias, v2i and the ring at rest as the bias lines' load
* -----------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
Ven    en_src   0  0
Xen    en_src   0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
XBIAS  vdd 0 en_n ib_v2i ib_dtc ib_cp  bias
Cw_ib  ib_v2i   0  20f   $ wire estimate, bias to v2i
XLD    ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
XLC    ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cp input diode
Vctl   vctrl    0  dc @VCTRL@ ac 1
Vfast  fast_src 0  0
Xfast  fast_src 0 0 vdd vdd fast  sky130_fd_sc_hd__buf_2
Vst    st_src   0  {vdd}
Xst    st_src   0 0 vdd vdd start  sky130_fd_sc_hd__buf_2
Vbk    bk_src   0  0
XB     bk_src   0 0 vdd vdd bank   sky130_fd_sc_hd__buf_2
XBN    bk_src   0 0 vdd vdd bank_n sky130_fd_sc_hd__inv_2
XV2I   vdd 0 ib_v2i vctrl fast vbp vbn  v2i
XRING  vdd 0 vbp vbn start bank bank bank bank bank_n bank_n bank_n bank_n
+      n0 n1 n2 n3 n4 n5 n6 n7 clk  ring

* The noise analyses run without KLU, which breaks .noise.
.control
set wr_singlescale
set wr_vecnames
noise v(vbn) Vctl dec 4 1k 100Meg
setplot noise1
wrdata bias_noise_vbn.txt inoise_spectrum
noise v(vbp) Vctl dec 4 1k 100Meg
setplot noise3
wrdata bias_noise_vbp.txt inoise_spectrum
noise v(vbn) Vctl lin 1 1Meg 1Meg 1
print all > bias_noise_devices.txt
.endc
.end
