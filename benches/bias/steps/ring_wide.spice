* =============================================================================
* ring_wide.spice : ring with 4 um starving-gate pass gates
* =============================================================================

* -----------------------------------------------------------------------------
* One ring node: starving pair, D, F and A inverters, bank, tap buffer
* -----------------------------------------------------------------------------
.subckt ring_node vdd vss vbp vbn pon poff non noff pu pd din fin ain out tap b0 b1 b2 b3 bn0 bn1 bn2 bn3

* The plain pfet_01v8 has a threshold of 0.91 V at tt and 1.05 V at ss -40 C
* (gm/ID table), which leaves no headroom under a starving device at 1.71 V.
* Every pfet in the signal path is therefore pfet_01v8_lvt (0.29 V and 0.55 V).

* Every node reaches its starving gates through the same pass gates, so all
* eight see the same bias network. Only n0 and n4 ever open theirs (for start).
* The gates are 4 um wide because at 1 um their resistance with the starving
* gate made a pole near 0.5 ns, which added about 0.5 ns to the lag from vctrl.
XMGPN gp   pon  vbp  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMGPP gp   poff vbp  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMGPK gp   pon  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMGNN gn   non  vbn  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMGNP gn   noff vbn  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMGNK gn   noff vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* starving pair
XMSP  vp   gp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=0.5  ad=9.28 as=9.28 pd=64.58 ps=64.58  $ x8 of the v2i diode, low Vt for headroom
XMSN  vn   gn   vss  vss  sky130_fd_pr__nfet_01v8     w=16   l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ x8 of the v2i diode

* direct inverter from n(i-1)
XMDP  out  din  vp   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ shortest L of the low-Vt pfet
XMDN  out  din  vn   vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 2x min L for flicker noise

* feedforward inverter from n(i-6), half of D
XMFP  out  fin  vp   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMFN  out  fin  vn   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.3  ad=0.58 as=0.58 pd=4.58  ps=4.58

* auxiliary inverter from n(i-4), 1/16 of D
XMAP  out  ain  vp   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.6  ad=0.24 as=0.24 pd=2.26  ps=2.26   $ W/L of D over 16 at min W
XMAN  out  ain  vn   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42

* binary MIM bank, 8.7 fF unit
XC0   out  p0   sky130_fd_pr__cap_mim_m3_1 w=1.94 l=1.94
XC1   out  p1   sky130_fd_pr__cap_mim_m3_1 w=2.8  l=2.8
XC2   out  p2   sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
XC3   out  p3   sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75
XS0   p0   b0   vss  vss  sky130_fd_pr__nfet_01v8     w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08  ps=2.08   $ Ron*C near 15 ps in every bit
XS1   p1   b1   vss  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58  ps=3.58
XS2   p2   b2   vss  vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XS3   p3   b3   vss  vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* An unselected capacitor has its bottom plate tied to the node, so it
* carries no charge and its plate never floats below ground.
XT0   p0   bn0  out  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XT1   p1   bn1  out  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XT2   p2   bn2  out  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XT3   p3   bn3  out  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* start holds, live on n0 and n4 and off elsewhere
XMUP  out  pu   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ only defines the level, the starving cut does the work
XMDW  out  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* tap buffer, live on n0 and a dummy elsewhere
XB1N  tb   out  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XB1P  tb   out  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
XB2N  tap  tb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 15 fF mmd input in 40 ps
XB2P  tap  tb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

Cw_o  out  vss  10f    $ wire estimate, node to D, F, A, bank and buffers
Cw_p  vp   vss  2f     $ wire estimate
Cw_n  vn   vss  2f     $ wire estimate
.ends ring_node

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------
.subckt ring vdd vss vbp vbn start bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3
+ n0 n1 n2 n3 n4 n5 n6 n7 clk

* start inverter
XMTN  start_n start   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP  start_n start   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* While start is high, n0 loses its pull-down and n4 its pull-up, so the ring
* comes to rest at 10100101 with n(i) and n(i-4) opposite.

* nodes: D from n(i-1), F from n(i-6), A from n(i-4)
*     supplies bias     pon     poff    non     noff    pu      pd      D    F    A    out  tap
XN0   vdd vss vbp vbn  vdd     vss     start_n start   start_n vss     n7   n2   n4   n0   clk  bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3 ring_node
XN1   vdd vss vbp vbn  vdd     vss     vdd     vss     vdd     vss     n0   n3   n5   n1   tap1 bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3 ring_node
XN2   vdd vss vbp vbn  vdd     vss     vdd     vss     vdd     vss     n1   n4   n6   n2   tap2 bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3 ring_node
XN3   vdd vss vbp vbn  vdd     vss     vdd     vss     vdd     vss     n2   n5   n7   n3   tap3 bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3 ring_node
XN4   vdd vss vbp vbn  start_n start   vdd     vss     vdd     start   n3   n6   n0   n4   tap4 bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3 ring_node
XN5   vdd vss vbp vbn  vdd     vss     vdd     vss     vdd     vss     n4   n7   n1   n5   tap5 bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3 ring_node
XN6   vdd vss vbp vbn  vdd     vss     vdd     vss     vdd     vss     n5   n0   n2   n6   tap6 bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3 ring_node
XN7   vdd vss vbp vbn  vdd     vss     vdd     vss     vdd     vss     n6   n1   n3   n7   tap7 bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3 ring_node

* dummy tap loads, mmd input and wire estimate
Cd1   tap1    vss  15f
Cd2   tap2    vss  15f
Cd3   tap3    vss  15f
Cd4   tap4    vss  15f
Cd5   tap5    vss  15f
Cd6   tap6    vss  15f
Cd7   tap7    vss  15f
.ends ring
