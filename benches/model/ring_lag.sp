lumphase model bench, lag of the ring's frequency behind vctrl
* =============================================================================
* ring_lag.sp : one ring after a small vctrl step, or held
* =============================================================================
.include @HEADER@
.include @NETLIST@

* Edges are read to a fraction of a ps, so the step is held to 10 ps.
.option reltol=1e-3 method=gear rshunt=1e10 klu

* -----------------------------------------------------------------------------
* One ring with its bias, v2i and the loads of the analog top
* -----------------------------------------------------------------------------
* vctrl is driven without the filter resistor, because in the loop C2 holds
* it and a series resistance would add its own lag.
.subckt lag_channel vdd vctrl st_src b0_src b1_src b2_src b3_src n0 n1 n2 n3 n4 n5 n6 n7
Ven    en_src   0  0
Xen    en_src   0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
XBIAS  vdd 0 en_n ib_v2i ib_dtc ib_cp  bias
Cw_ib  ib_v2i   0  20f   $ wire estimate, bias to v2i
XLD    ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
XLC    ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cp input diode
Vfast  fast_src 0  0
Xfast  fast_src 0 0 vdd vdd fast  sky130_fd_sc_hd__buf_2

XB0    b0_src   0 0 vdd vdd bank0    sky130_fd_sc_hd__buf_2
XB1    b1_src   0 0 vdd vdd bank1    sky130_fd_sc_hd__buf_2
XB2    b2_src   0 0 vdd vdd bank2    sky130_fd_sc_hd__buf_2
XB3    b3_src   0 0 vdd vdd bank3    sky130_fd_sc_hd__buf_2
XI0    b0_src   0 0 vdd vdd bank_n0  sky130_fd_sc_hd__inv_2
XI1    b1_src   0 0 vdd vdd bank_n1  sky130_fd_sc_hd__inv_2
XI2    b2_src   0 0 vdd vdd bank_n2  sky130_fd_sc_hd__inv_2
XI3    b3_src   0 0 vdd vdd bank_n3  sky130_fd_sc_hd__inv_2
Xst    st_src   0 0 vdd vdd start    sky130_fd_sc_hd__buf_2

XV2I   vdd 0 ib_v2i vctrl fast vbp vbn  v2i
XRING  vdd 0 vbp vbn start bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3
+      n0 n1 n2 n3 n4 n5 n6 n7 clk  ring
Cw_clk clk      0  4f    $ wire estimate, ring tap to mmd
Cl_clk clk      0  15f   $ mmd input

XOB0   vdd 0 n0 ph0  outbuf
XOB1   vdd 0 n5 ph1  outbuf
XOB2   vdd 0 n2 ph2  outbuf
XOB3   vdd 0 n7 ph3  outbuf
XOB4   vdd 0 n4 ph4  outbuf
XOB5   vdd 0 n1 ph5  outbuf
XOB6   vdd 0 n6 ph6  outbuf
XOB7   vdd 0 n3 ph7  outbuf
Cw_p0  ph0      0  6f    $ wire estimate, buffer to phase mux
Cw_p1  ph1      0  6f    $ wire estimate, buffer to phase mux
Cw_p2  ph2      0  6f    $ wire estimate, buffer to phase mux
Cw_p3  ph3      0  6f    $ wire estimate, buffer to phase mux
Cw_p4  ph4      0  6f    $ wire estimate, buffer to phase mux
Cw_p5  ph5      0  6f    $ wire estimate, buffer to phase mux
Cw_p6  ph6      0  6f    $ wire estimate, buffer to phase mux
Cw_p7  ph7      0  6f    $ wire estimate, buffer to phase mux
XMXA   ph0 ph1 ph2 ph3 0 0 0 0 vdd vdd mux_a  sky130_fd_sc_hd__mux4_1
XMXB   ph4 ph5 ph6 ph7 0 0 0 0 vdd vdd mux_b  sky130_fd_sc_hd__mux4_1
.ends lag_channel

* -----------------------------------------------------------------------------
* Supply, band and start
* -----------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
@BAND_SOURCES@
Vst    st_src   0  pwl(0 0 0.05n 0 0.1n {vdd} 1.5n {vdd} 1.55n 0)

* -----------------------------------------------------------------------------
* One ring, stepped or held
* -----------------------------------------------------------------------------
* The held twin runs as a deck of its own and starts exactly as the stepped
* ring does, so the difference of their frequencies holds the step alone,
* free of the start-up drift. Four rings in one transient ran 8.5 times as
* long as one ring alone, so every ring runs alone.
Vctl   vctl     0  @VCTRL@
XLAG   vdd vctl   st_src b0_src b1_src b2_src b3_src n0 n1 n2 n3 n4 n5 n6 n7  lag_channel

.ic v(n0)={vdd} v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(n5)=0 v(n6)={vdd} v(n7)=0

.control
set wr_singlescale
set wr_vecnames
tran 10p @STOP@
wrdata @OUTPUT@ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
.end
