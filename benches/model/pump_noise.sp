lumphase model bench, pump noise
* =============================================================================
* pump_noise.sp : output current noise of the pump with up and dn on
* =============================================================================
.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vben  benz  0 0
XBEN  benz  0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
XBIAS vdd 0 en_n ib_v2i ib_dtc ib_cp  bias
XLV2I ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ v2i input diode
XLDTC ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode

* -----------------------------------------------------------------------------
* Pump with up and dn on at code @ICP_CODE@
* -----------------------------------------------------------------------------
Vhi   his   0 {vdd}
Vlo   los   0 0
XBU   his   0 0 vdd vdd up    sky130_fd_sc_hd__buf_2
XBUB  los   0 0 vdd vdd upb   sky130_fd_sc_hd__buf_2
XBD   his   0 0 vdd vdd dn    sky130_fd_sc_hd__buf_2
XBDB  los   0 0 vdd vdd dnb   sky130_fd_sc_hd__buf_2
XBI0  @ICP0@ 0 0 vdd vdd icp0  sky130_fd_sc_hd__buf_2
XBI1  @ICP1@ 0 0 vdd vdd icp1  sky130_fd_sc_hd__buf_2
XBEC  his   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
XCP   vdd 0 up upb dn dnb ib_cp icp0 icp1 en out  cp

* The output is held through 1 k, so the noise referred to Vout over 1 k is
* the pump's output noise current.
Rn    out   nset 1k
Vout  nset  0 dc @VCTRL@ ac 1

.control
set wr_singlescale
set wr_vecnames
noise v(out) Vout dec 4 1k 100Meg
setplot noise1
wrdata pump_noise.txt inoise_spectrum
.endc
.end
