* =============================================================================
* lumphase.spice : analog top of the clock generator
* =============================================================================
.subckt lumphase vdd vss ref bias_en_n fast start preset preset_hi cp_en icp0 icp1
+ band0 band1 band2 band3 ratio0 ratio1 ratio2 ratio3 ratio4
+ code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ clk_ref clk_div sign vhi vlo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl

* -----------------------------------------------------------------------------
* Reference entry
* -----------------------------------------------------------------------------
XREF   ref      vss vss vdd vdd ref_buf   sky130_fd_sc_hd__clkbuf_4
XREFL  ref_buf  vss vss vdd vdd clk_ref   sky130_fd_sc_hd__clkbuf_2
Cw_ref ref_buf  vss 8f    $ wire estimate, clock buffer to dtc and vwin

* -----------------------------------------------------------------------------
* Logic to analog
* -----------------------------------------------------------------------------
XBEN   bias_en_n vss vss vdd vdd en_n_a    sky130_fd_sc_hd__buf_2
XBFA   fast      vss vss vdd vdd fast_a    sky130_fd_sc_hd__buf_2
XBST   start     vss vss vdd vdd start_a   sky130_fd_sc_hd__buf_2
XBPR   preset    vss vss vdd vdd preset_a  sky130_fd_sc_hd__buf_2
XBPH   preset_hi vss vss vdd vdd preset_hi_a sky130_fd_sc_hd__buf_2
XBCE   cp_en     vss vss vdd vdd cp_en_a   sky130_fd_sc_hd__buf_2
XBI0   icp0      vss vss vdd vdd icp_a0    sky130_fd_sc_hd__buf_2
XBI1   icp1      vss vss vdd vdd icp_a1    sky130_fd_sc_hd__buf_2

* bank codes and their complements
XBB0   band0     vss vss vdd vdd bank_a0   sky130_fd_sc_hd__buf_2
XBB1   band1     vss vss vdd vdd bank_a1   sky130_fd_sc_hd__buf_2
XBB2   band2     vss vss vdd vdd bank_a2   sky130_fd_sc_hd__buf_2
XBB3   band3     vss vss vdd vdd bank_a3   sky130_fd_sc_hd__buf_2
XIB0   band0     vss vss vdd vdd bank_n0   sky130_fd_sc_hd__inv_2
XIB1   band1     vss vss vdd vdd bank_n1   sky130_fd_sc_hd__inv_2
XIB2   band2     vss vss vdd vdd bank_n2   sky130_fd_sc_hd__inv_2
XIB3   band3     vss vss vdd vdd bank_n3   sky130_fd_sc_hd__inv_2

* divide ratio
XBR0   ratio0    vss vss vdd vdd ratio_a0  sky130_fd_sc_hd__buf_2
XBR1   ratio1    vss vss vdd vdd ratio_a1  sky130_fd_sc_hd__buf_2
XBR2   ratio2    vss vss vdd vdd ratio_a2  sky130_fd_sc_hd__buf_2
XBR3   ratio3    vss vss vdd vdd ratio_a3  sky130_fd_sc_hd__buf_2
XBR4   ratio4    vss vss vdd vdd ratio_a4  sky130_fd_sc_hd__buf_2

* DTC code
XBC0   code0     vss vss vdd vdd code_a0   sky130_fd_sc_hd__buf_2
XBC1   code1     vss vss vdd vdd code_a1   sky130_fd_sc_hd__buf_2
XBC2   code2     vss vss vdd vdd code_a2   sky130_fd_sc_hd__buf_2
XBC3   code3     vss vss vdd vdd code_a3   sky130_fd_sc_hd__buf_2
XBC4   code4     vss vss vdd vdd code_a4   sky130_fd_sc_hd__buf_2
XBC5   code5     vss vss vdd vdd code_a5   sky130_fd_sc_hd__buf_2
XBC6   code6     vss vss vdd vdd code_a6   sky130_fd_sc_hd__buf_2
XBC7   code7     vss vss vdd vdd code_a7   sky130_fd_sc_hd__buf_2

* arbiter trim
XBT0   trim0     vss vss vdd vdd trim_a0   sky130_fd_sc_hd__buf_2
XBT1   trim1     vss vss vdd vdd trim_a1   sky130_fd_sc_hd__buf_2
XBT2   trim2     vss vss vdd vdd trim_a2   sky130_fd_sc_hd__buf_2
XBT3   trim3     vss vss vdd vdd trim_a3   sky130_fd_sc_hd__buf_2
XBT4   trim4     vss vss vdd vdd trim_a4   sky130_fd_sc_hd__buf_2
XBT5   trim5     vss vss vdd vdd trim_a5   sky130_fd_sc_hd__buf_2
XBT6   trim6     vss vss vdd vdd trim_a6   sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XBIAS  vdd vss en_n_a ib_v2i ib_dtc ib_cp  bias

* -----------------------------------------------------------------------------
* Reference path and phase detector
* -----------------------------------------------------------------------------
XDTC   vdd vss ib_dtc ref_buf code_a0 code_a1 code_a2 code_a3 code_a4 code_a5
+      code_a6 code_a7 ref_dly  dtc
XPFD   vdd vss ref_dly fb up upb dn dnb sign_a
+      trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6  pfd
Cw_dly ref_dly  vss 3f    $ wire estimate, dtc to pfd
Cw_up  up       vss 2f    $ wire estimate, pfd to cp
Cw_dn  dn       vss 2f    $ wire estimate, pfd to cp

* -----------------------------------------------------------------------------
* Pump, filter and window monitor
* -----------------------------------------------------------------------------
XCP    vdd vss up upb dn dnb ib_cp icp_a0 icp_a1 cp_en_a vctrl  cp
XLPF   vdd vss vctrl preset_a preset_hi_a  lpf
XVWIN  vdd vss ref_buf vctrl hi lo  vwin
Cw_vc  vctrl    vss 10f   $ wire estimate, filter to v2i and vwin

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
XV2I   vdd vss ib_v2i vctrl fast_a vbp vbn  v2i
XRING  vdd vss vbp vbn start_a bank_a0 bank_a1 bank_a2 bank_a3
+      bank_n0 bank_n1 bank_n2 bank_n3 n0 n1 n2 n3 n4 n5 n6 n7 clk  ring
Cw_clk clk      vss 4f    $ wire estimate, ring tap to mmd

* phase outputs in order n(5k mod 8)
XOB0   vdd vss n0 ph0  outbuf
XOB1   vdd vss n5 ph1  outbuf
XOB2   vdd vss n2 ph2  outbuf
XOB3   vdd vss n7 ph3  outbuf
XOB4   vdd vss n4 ph4  outbuf
XOB5   vdd vss n1 ph5  outbuf
XOB6   vdd vss n6 ph6  outbuf
XOB7   vdd vss n3 ph7  outbuf
Cw_p0  ph0      vss 6f    $ wire estimate, buffer to phase mux
Cw_p1  ph1      vss 6f    $ wire estimate, buffer to phase mux
Cw_p2  ph2      vss 6f    $ wire estimate, buffer to phase mux
Cw_p3  ph3      vss 6f    $ wire estimate, buffer to phase mux
Cw_p4  ph4      vss 6f    $ wire estimate, buffer to phase mux
Cw_p5  ph5      vss 6f    $ wire estimate, buffer to phase mux
Cw_p6  ph6      vss 6f    $ wire estimate, buffer to phase mux
Cw_p7  ph7      vss 6f    $ wire estimate, buffer to phase mux

* The phase muxes belong to the PHY. They are placed here only as the load of
* each buffer, with their selects held low.
XMXA   ph0 ph1 ph2 ph3 vss vss vss vss vdd vdd mux_a  sky130_fd_sc_hd__mux4_1
XMXB   ph4 ph5 ph6 ph7 vss vss vss vss vdd vdd mux_b  sky130_fd_sc_hd__mux4_1
Cw_ma  mux_a    vss 2f    $ wire estimate, mux output stub
Cw_mb  mux_b    vss 2f    $ wire estimate, mux output stub

* -----------------------------------------------------------------------------
* Feedback divider
* -----------------------------------------------------------------------------
XMMD   vdd vss clk ratio_a0 ratio_a1 ratio_a2 ratio_a3 ratio_a4 fb  mmd
Cw_fb  fb       vss 4f    $ wire estimate, mmd to pfd and buffer

* -----------------------------------------------------------------------------
* Analog to logic
* -----------------------------------------------------------------------------
XBDV   fb        vss vss vdd vdd clk_div   sky130_fd_sc_hd__buf_2
XBSG   sign_a    vss vss vdd vdd sign      sky130_fd_sc_hd__buf_2
XBHI   hi        vss vss vdd vdd vhi       sky130_fd_sc_hd__buf_2
XBLO   lo        vss vss vdd vdd vlo       sky130_fd_sc_hd__buf_2
.ends lumphase
