lumphase model bench, first stretch of the ring
* =============================================================================
* ring_first.sp : ring periods at one vctrl, counted edges a band
* =============================================================================
.include @HEADER@
.include @NETLIST@

* Frequency needs no more than the default reltol of 1e-3. Gear integration
* is kept from the tuning bench, where trap stopped on a band step at ss
* 125 C with "timestep too small".
.option reltol=1e-3 method=gear rshunt=1e10 klu

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
Ven    en_src   0  0
Xen    en_src   0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
XBIAS  vdd 0 en_n ib_v2i ib_dtc ib_cp  bias
Cw_ib  ib_v2i   0  20f   $ wire estimate, bias to v2i
XLD    ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
XLC    ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cp input diode

* filter resistor as the source impedance of vctrl
Rctl   vc_src   vctrl 8.8k
Vfast  fast_src 0  0
Xfast  fast_src 0 0 vdd vdd fast  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Band code and start through kit cells
* -----------------------------------------------------------------------------
XB0    b0_src   0 0 vdd vdd bank0    sky130_fd_sc_hd__buf_2
XB1    b1_src   0 0 vdd vdd bank1    sky130_fd_sc_hd__buf_2
XB2    b2_src   0 0 vdd vdd bank2    sky130_fd_sc_hd__buf_2
XB3    b3_src   0 0 vdd vdd bank3    sky130_fd_sc_hd__buf_2
XI0    b0_src   0 0 vdd vdd bank_n0  sky130_fd_sc_hd__inv_2
XI1    b1_src   0 0 vdd vdd bank_n1  sky130_fd_sc_hd__inv_2
XI2    b2_src   0 0 vdd vdd bank_n2  sky130_fd_sc_hd__inv_2
XI3    b3_src   0 0 vdd vdd bank_n3  sky130_fd_sc_hd__inv_2

* The operating point is solved with start low and the ring latched, a true
* DC state, as in the tuning bench.
Vst    st_src   0  pwl(0 0 0.05n 0 0.1n {vdd} 1.5n {vdd} 1.55n 0)
Xst    st_src   0 0 vdd vdd start    sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Oscillator with the loads of the analog top
* -----------------------------------------------------------------------------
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

.ic v(n0)={vdd} v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd} v(n5)=0 v(n6)={vdd} v(n7)=0

* -----------------------------------------------------------------------------
* Band and vctrl
* -----------------------------------------------------------------------------
Vb0    b0_src   0  dc @B0@
Vb1    b1_src   0  dc @B1@
Vb2    b2_src   0  dc @B2@
Vb3    b3_src   0  dc @B3@
Vctl   vc_src   0  dc @VCTRL@

* -----------------------------------------------------------------------------
* Stretches
* -----------------------------------------------------------------------------
* Each band runs until n0 has risen @SKIP@ times and then @EDGES@ times more,
* in stretches of @STRETCH@ s, at most @CAP@ of them. A band that runs out of
* stretches leaves its end at -1, and the bench fails on it.
.control
set wr_singlescale
set wr_vecnames
let vh = @LEVEL@
let t_from = @RELEASE@
let cap = @CAP@
stop when time > @FIRST_STOP@
tran 20p @END@
@SEGMENTS@
wrdata @OUTPUT@ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
.end
