lumphase loop bench, ring fit
* =============================================================================
* ring_fit.sp : free-running ring at one band and control voltage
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

* -----------------------------------------------------------------------------
* Supply, control voltage and band
* -----------------------------------------------------------------------------
* start is released at 0.1 ns, so the ring leaves its 10100101 rest state in
* Mode-3 straight from the operating point.
VDD    vdd     0  {vdd}
VVC    vctrl   0  @VCTRL@
VLO    lo      0  0
VST    start   0  pwl(0 {vdd} 0.1n {vdd} 0.12n 0)
VB0    bank0   0  @BANK0@
VB1    bank1   0  @BANK1@
VB2    bank2   0  @BANK2@
VB3    bank3   0  @BANK3@
VN0    bank_n0 0  @BANK_N0@
VN1    bank_n1 0  @BANK_N1@
VN2    bank_n2 0  @BANK_N2@
VN3    bank_n3 0  @BANK_N3@

* -----------------------------------------------------------------------------
* Bias, v2i and ring with the loads of the analog top
* -----------------------------------------------------------------------------
XBIAS  vdd 0 lo ib_v2i ib_dtc ib_cp  bias
XV2I   vdd 0 ib_v2i vctrl lo vbp vbn  v2i
XRING  vdd 0 vbp vbn start bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3
+      n0 n1 n2 n3 n4 n5 n6 n7 clk  ring
Cw_clk clk      0 4f    $ wire estimate, ring tap to mmd
Cl_clk clk      0 15f   $ mmd input
Cl_dtc ib_dtc   0 20f   $ wire estimate, bias to dtc
Cl_cp  ib_cp    0 20f   $ wire estimate, bias to cp
XMDD   ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
XMDC   ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cp input, as a diode

XOB0   vdd 0 n0 ph0  outbuf
XOB1   vdd 0 n5 ph1  outbuf
XOB2   vdd 0 n2 ph2  outbuf
XOB3   vdd 0 n7 ph3  outbuf
XOB4   vdd 0 n4 ph4  outbuf
XOB5   vdd 0 n1 ph5  outbuf
XOB6   vdd 0 n6 ph6  outbuf
XOB7   vdd 0 n3 ph7  outbuf
Cw_p0  ph0      0 6f    $ wire estimate, buffer to phase mux
Cw_p1  ph1      0 6f    $ wire estimate, buffer to phase mux
Cw_p2  ph2      0 6f    $ wire estimate, buffer to phase mux
Cw_p3  ph3      0 6f    $ wire estimate, buffer to phase mux
Cw_p4  ph4      0 6f    $ wire estimate, buffer to phase mux
Cw_p5  ph5      0 6f    $ wire estimate, buffer to phase mux
Cw_p6  ph6      0 6f    $ wire estimate, buffer to phase mux
Cw_p7  ph7      0 6f    $ wire estimate, buffer to phase mux
XMXA   ph0 ph1 ph2 ph3 lo lo 0 0 vdd vdd mux_a  sky130_fd_sc_hd__mux4_1
XMXB   ph4 ph5 ph6 ph7 lo lo 0 0 vdd vdd mux_b  sky130_fd_sc_hd__mux4_1

.control
set wr_singlescale
set wr_vecnames
save clk
tran 10p @STOP@ 0 50p
wrdata @OUTPUT@ clk
.endc
.end
