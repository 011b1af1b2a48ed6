* =============================================================================
* dtc.spice : 8-bit switched-load digital-to-time converter
* =============================================================================

* -----------------------------------------------------------------------------
* Delay stage
* -----------------------------------------------------------------------------
* The stage node n falls at the starved current into 32 unit loads. A unit is
* the gate of a 1 x 0.8 um NMOS whose channel node is pulled to vss when its
* code is 1, which inverts it, and held at vdd when 0, which leaves it
* depleted. Every group carries one switch finger per unit so that all units
* see the same resistance and junction. Gate oxide moves by 4 % over process
* where a small MIM unit moves by 25 %, and the thin-oxide corner is also the
* high-current one, so the span moves far less than with MIM loads.
.subckt dtc_stage vdd vss vbn in out g16 g8 g4 g2 g1 g0

* starved pull-down and precharge
XMS    mid  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=36  l=0.5  nf=9  ad=5.8   as=5.8   pd=42.9  ps=42.9   $ 36 ib diodes, 360 uA sets the LSB
XMN    n    in   mid  vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 70 mV drop at the stage current
XMP    n    in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58   $ recharges a full stage in 1 ns

* restoring chain, three inverters so that the next stage sees one edge rate
XMR1N  r1   n    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58   $ small, loads n lightly
XMR1P  r1   n    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR2N  r2   r1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58
XMR2P  r2   r1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR3N  out  r2   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR3P  out  r2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 15 fF next-stage input in 40 ps

* unit switches, one 1 um finger a unit
* The four-unit group is two nf=2 devices because the kit's w=4 nf=4 bin
* fails its parameter check at ss.
XSW16  b16  g16  vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=0.15 nf=16 ad=4.64  as=4.64  pd=41.28 ps=41.28
XSW8   b8   g8   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=8  ad=2.32  as=2.32  pd=20.64 ps=20.64
XSW4A  b4   g4   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16
XSW4B  b4   g4   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16
XSW2   b2   g2   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16
XSW1   b1   g1   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XSW0   b0   g0   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58

* off-state holds, only static current
XSH16  b16  g16  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
XSH8   b8   g8   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
XSH4   b4   g4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58
XSH2   b2   g2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15      ad=0.145 as=0.145 pd=1.58  ps=1.58
XSH1   b1   g1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42
XSH0   b0   g0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42

* unit loads, 1 x 0.8 um gates, 12 ps a unit at tt
XK16   b16  n    b16  vss  sky130_fd_pr__nfet_01v8 w=16  l=0.8  nf=16 ad=4.64  as=4.64  pd=41.28 ps=41.28
XK8    b8   n    b8   vss  sky130_fd_pr__nfet_01v8 w=8   l=0.8  nf=8  ad=2.32  as=2.32  pd=20.64 ps=20.64
XK4A   b4   n    b4   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.8  nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16
XK4B   b4   n    b4   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.8  nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16
XK2    b2   n    b2   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.8  nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16
XK1    b1   n    b1   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.8        ad=0.29  as=0.29  pd=2.58  ps=2.58
XK0    b0   n    b0   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.8        ad=0.29  as=0.29  pd=2.58  ps=2.58

Cwn    n    vss  2f    $ wire estimate, stage node over its loads
.ends dtc_stage

* -----------------------------------------------------------------------------
* Two-inverter buffer
* -----------------------------------------------------------------------------
.subckt dtc_buf vdd vss in out
XMN1   mid  in   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58  ps=1.58
XMP1   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN2   out  mid  vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15       ad=0.29  as=0.29  pd=2.58  ps=2.58
XMP2   out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 0.3 pF of unit gates in 0.5 ns
.ends dtc_buf

* -----------------------------------------------------------------------------
* DTC
* -----------------------------------------------------------------------------
.subckt dtc vdd vss ib ref code0 code1 code2 code3 code4 code5 code6 code7 out

* bias
* The stages kick vbn through their starve overlaps as they fire in turn, and
* any kick left over when the next stage ramps couples neighbouring bits. The
* 16 pF hold halves the INL that 8 pF leaves at ff and -40 C.
XMB    ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5        ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 10 uA diode, gm/ID 9
XCB    ib   vss  sky130_fd_pr__cap_mim_m3_1 w=89 l=89                                                      $ 16 pF
Cwb    ib   vss  20f   $ wire estimate, bias line along the stages

* code buffers
XBC0   vdd vss code0 g0 dtc_buf
XBC1   vdd vss code1 g1 dtc_buf
XBC2   vdd vss code2 g2 dtc_buf
XBC3   vdd vss code3 g3 dtc_buf
XBC4   vdd vss code4 g4 dtc_buf
XBC5   vdd vss code5 g5 dtc_buf
XBC6   vdd vss code6 g6 dtc_buf
XBC7   vdd vss code7 g7 dtc_buf
Cwg0   g0   vss  5f    $ wire estimate, code lines
Cwg1   g1   vss  5f
Cwg2   g2   vss  5f
Cwg3   g3   vss  5f
Cwg4   g4   vss  5f
Cwg5   g5   vss  8f
Cwg6   g6   vss  10f
Cwg7   g7   vss  15f

* reference input buffer
XBR    vdd vss ref x0 dtc_buf
Cwx0   x0   vss  3f    $ wire estimate

* stage chain
* Bit 7 owns stages 0 to 3, bit 6 stages 4 and 5, bit 5 stage 6, and bits 4
* to 0 share stage 7, whose last unit is tied off. Whole stages per upper bit
* keep the switch RC error out of the carries. Stage 8 never switches a unit.
* It gives stage 7 the same load as the others and rebuffers the edge.
XS0    vdd vss ib x0 x1 g7 g7 g7 g7 g7 g7     dtc_stage
XS1    vdd vss ib x1 x2 g7 g7 g7 g7 g7 g7     dtc_stage
XS2    vdd vss ib x2 x3 g7 g7 g7 g7 g7 g7     dtc_stage
XS3    vdd vss ib x3 x4 g7 g7 g7 g7 g7 g7     dtc_stage
XS4    vdd vss ib x4 x5 g6 g6 g6 g6 g6 g6     dtc_stage
XS5    vdd vss ib x5 x6 g6 g6 g6 g6 g6 g6     dtc_stage
XS6    vdd vss ib x6 x7 g5 g5 g5 g5 g5 g5     dtc_stage
XS7    vdd vss ib x7 x8 g4 g3 g2 g1 g0 vss    dtc_stage
XS8    vdd vss ib x8 x9 vss vss vss vss vss vss dtc_stage
Cwx1   x1   vss  3f    $ wire estimate, stage to stage
Cwx2   x2   vss  3f
Cwx3   x3   vss  3f
Cwx4   x4   vss  3f
Cwx5   x5   vss  3f
Cwx6   x6   vss  3f
Cwx7   x7   vss  3f
Cwx8   x8   vss  3f
Cwx9   x9   vss  3f

* output driver
XBO    vdd vss x9 out dtc_buf

.ends dtc
