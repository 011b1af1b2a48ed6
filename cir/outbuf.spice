* =============================================================================
* outbuf.spice : phase output buffer, two inverters
* =============================================================================
.subckt outbuf vdd vss in out
XMN1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 4 fF on the ring node
XMP1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mux input and 6 fF wire in 30 ps
XMP2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_m  mid  vss  1f     $ wire estimate
.ends outbuf
