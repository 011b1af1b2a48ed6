lumphase model bench, pump currents
* =============================================================================
* pump.sp : up and down currents of every code against the output voltage
* =============================================================================
.include @HEADER@
.include @NETLIST@
.option klu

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
* Static pump commands through kit buffers
* -----------------------------------------------------------------------------
Vup   ups   0 {vdd}
Vupb  upbs  0 0
Vdn   dns   0 0
Vdnb  dnbs  0 {vdd}
Vi0   i0s   0 0
Vi1   i1s   0 0
Ven   ens   0 {vdd}
Vpr   prs   0 0
XBU   ups   0 0 vdd vdd up    sky130_fd_sc_hd__buf_2
XBUB  upbs  0 0 vdd vdd upb   sky130_fd_sc_hd__buf_2
XBD   dns   0 0 vdd vdd dn    sky130_fd_sc_hd__buf_2
XBDB  dnbs  0 0 vdd vdd dnb   sky130_fd_sc_hd__buf_2
XBI0  i0s   0 0 vdd vdd icp0  sky130_fd_sc_hd__buf_2
XBI1  i1s   0 0 vdd vdd icp1  sky130_fd_sc_hd__buf_2
XBEC  ens   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
XBPR  prs   0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Pump into the filter, output held by the sweep source
* -----------------------------------------------------------------------------
XCP   vdd 0 up upb dn dnb ib_cp icp0 icp1 en out  cp
Vout  out   0 0.85
XLPF  vdd 0 out preset 0  lpf

* Each code is swept twice: up alone gives Iup, and up with dn gives Iup - Idn.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let hi = @vdd[dc]
@SWEEPS@
.endc
.end
