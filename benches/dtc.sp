* dtc bench: delay, linearity and power of the 8-bit DTC

* =============================================================================
* dtc.sp : DTC delay over a code sample, linearity and power
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
Vdd     vdd    0  {vdd}
Vddd    vddd   0  {vdd}    $ DTC alone, for its power

XBIAS   vdd 0 0 ib_v2i ib ib_cp  bias
XLV     ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ v2i input stand-in
XLC     ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pump input stand-in
Cwib    ib     0  20f   $ wire estimate, bias to dtc

* -----------------------------------------------------------------------------
* Reference, 50 MHz through a kit clock buffer
* -----------------------------------------------------------------------------
Vref    refsrc 0  pulse(0 {vdd} 20n 0.2n 0.2n 9.8n 20n)
XREF    refsrc 0 0 vdd vdd refin  sky130_fd_sc_hd__clkbuf_4
Cwref   refin  0  8f    $ wire estimate, clock buffer to dtc

* -----------------------------------------------------------------------------
* Code sample
* -----------------------------------------------------------------------------
* The edge at 20n warms up at code 0. The edge at 40n + i*20n sees the i-th
* code of 0 1 16 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255, which
* covers the first step, the middle of the shared stage and every carry
* between stages. Each code is set 7 ns after the edge before it, while ref
* is high, as the loop does.
Vc0    c0src  0  pwl(0 0 46.9n 0 47.1n {vdd} 66.9n {vdd} 67.1n 0 86.9n 0 87.1n {vdd}
+       106.9n {vdd} 107.1n 0 126.9n 0 127.1n {vdd} 146.9n {vdd} 147.1n 0
+       166.9n 0 167.1n {vdd} 186.9n {vdd} 187.1n 0 206.9n 0 207.1n {vdd}
+       226.9n {vdd} 227.1n 0 246.9n 0 247.1n {vdd} 266.9n {vdd} 267.1n 0
+       286.9n 0 287.1n {vdd} 306.9n {vdd} 307.1n 0 326.9n 0 327.1n {vdd}
+       346.9n {vdd} 347.1n 0 366.9n 0 367.1n {vdd})
Vc1    c1src  0  pwl(0 0 86.9n 0 87.1n {vdd} 106.9n {vdd} 107.1n 0 126.9n 0 127.1n {vdd}
+       146.9n {vdd} 147.1n 0 166.9n 0 167.1n {vdd} 186.9n {vdd} 187.1n 0
+       206.9n 0 207.1n {vdd} 226.9n {vdd} 227.1n 0 246.9n 0 247.1n {vdd}
+       266.9n {vdd} 267.1n 0 286.9n 0 287.1n {vdd} 306.9n {vdd} 307.1n 0
+       326.9n 0 327.1n {vdd} 346.9n {vdd} 347.1n 0 366.9n 0 367.1n {vdd})
Vc2    c2src  0  pwl(0 0 86.9n 0 87.1n {vdd} 106.9n {vdd} 107.1n 0 126.9n 0 127.1n {vdd}
+       146.9n {vdd} 147.1n 0 166.9n 0 167.1n {vdd} 186.9n {vdd} 187.1n 0
+       206.9n 0 207.1n {vdd} 226.9n {vdd} 227.1n 0 246.9n 0 247.1n {vdd}
+       266.9n {vdd} 267.1n 0 286.9n 0 287.1n {vdd} 306.9n {vdd} 307.1n 0
+       326.9n 0 327.1n {vdd} 346.9n {vdd} 347.1n 0 366.9n 0 367.1n {vdd})
Vc3    c3src  0  pwl(0 0 86.9n 0 87.1n {vdd} 106.9n {vdd} 107.1n 0 126.9n 0 127.1n {vdd}
+       146.9n {vdd} 147.1n 0 166.9n 0 167.1n {vdd} 186.9n {vdd} 187.1n 0
+       206.9n 0 207.1n {vdd} 226.9n {vdd} 227.1n 0 246.9n 0 247.1n {vdd}
+       266.9n {vdd} 267.1n 0 286.9n 0 287.1n {vdd} 306.9n {vdd} 307.1n 0
+       326.9n 0 327.1n {vdd} 346.9n {vdd} 347.1n 0 366.9n 0 367.1n {vdd})
Vc4    c4src  0  pwl(0 0 66.9n 0 67.1n {vdd} 106.9n {vdd} 107.1n 0 126.9n 0 127.1n {vdd}
+       146.9n {vdd} 147.1n 0 166.9n 0 167.1n {vdd} 186.9n {vdd} 187.1n 0
+       206.9n 0 207.1n {vdd} 226.9n {vdd} 227.1n 0 246.9n 0 247.1n {vdd}
+       266.9n {vdd} 267.1n 0 286.9n 0 287.1n {vdd} 306.9n {vdd} 307.1n 0
+       326.9n 0 327.1n {vdd} 346.9n {vdd} 347.1n 0 366.9n 0 367.1n {vdd})
Vc5    c5src  0  pwl(0 0 106.9n 0 107.1n {vdd} 146.9n {vdd} 147.1n 0 186.9n 0 187.1n {vdd}
+       226.9n {vdd} 227.1n 0 266.9n 0 267.1n {vdd} 306.9n {vdd} 307.1n 0
+       346.9n 0 347.1n {vdd})
Vc6    c6src  0  pwl(0 0 146.9n 0 147.1n {vdd} 226.9n {vdd} 227.1n 0 306.9n 0 307.1n {vdd})
Vc7    c7src  0  pwl(0 0 226.9n 0 227.1n {vdd})
XBC0    c0src  0 0 vdd vdd code0  sky130_fd_sc_hd__buf_2
XBC1    c1src  0 0 vdd vdd code1  sky130_fd_sc_hd__buf_2
XBC2    c2src  0 0 vdd vdd code2  sky130_fd_sc_hd__buf_2
XBC3    c3src  0 0 vdd vdd code3  sky130_fd_sc_hd__buf_2
XBC4    c4src  0 0 vdd vdd code4  sky130_fd_sc_hd__buf_2
XBC5    c5src  0 0 vdd vdd code5  sky130_fd_sc_hd__buf_2
XBC6    c6src  0 0 vdd vdd code6  sky130_fd_sc_hd__buf_2
XBC7    c7src  0 0 vdd vdd code7  sky130_fd_sc_hd__buf_2
Cwc0    code0  0  5f    $ wire estimate, logic to dtc
Cwc1    code1  0  5f
Cwc2    code2  0  5f
Cwc3    code3  0  5f
Cwc4    code4  0  5f
Cwc5    code5  0  5f
Cwc6    code6  0  5f
Cwc7    code7  0  5f

* -----------------------------------------------------------------------------
* DTC and the pfd reference input
* -----------------------------------------------------------------------------
XDUT    vddd 0 ib refin code0 code1 code2 code3 code4 code5 code6 code7 dly  dtc
Cwdly   dly    0  3f    $ wire estimate, dtc to pfd
XLFF    dly vdd vdd 0 0 vdd vdd qff  sky130_fd_sc_hd__dfrtp_1   $ pfd edge flip-flop clock
XLINV   dly 0 0 vdd vdd dlyb  sky130_fd_sc_hd__inv_1              $ pfd retiming inverter

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Power is taken over the period that ends 8 ns after the code 255 edge.
.control
set num_threads=1
save v(refin) v(dly) v(vddd) i(Vddd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 0.5n 390n
let supply = -v(vddd) * i(Vddd)
meas tran supply_avg avg supply from=368n to=388n
let power_mw = supply_avg * 1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata dtc_wave.txt v(refin) v(dly) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc

.end
