* =============================================================================
* v2i_d4s.spice : v2i_direct4 with a short control device
* =============================================================================
.subckt v2i vdd vss ib vctrl fast vbp vbn

* -----------------------------------------------------------------------------
* Start-up bypass control
* -----------------------------------------------------------------------------
XMFN  fast_n fast   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMFP  fast_n fast   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26

* -----------------------------------------------------------------------------
* Floor current, filtered mirror gate
* -----------------------------------------------------------------------------
XMIB  ib     ib     vss  vss sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA, gm/ID 6.6 at 5 uA/um (table)
XRF1  ib     nf1    vss      sky130_fd_pr__res_high_po   w=0.35 l=160                                     $ 4 x 160 k, 640 k in all
XRF2  nf1    nf2    vss      sky130_fd_pr__res_high_po   w=0.35 l=160
XRF3  nf2    nf3    vss      sky130_fd_pr__res_high_po   w=0.35 l=160
XRF4  nf3    nflt   vss      sky130_fd_pr__res_high_po   w=0.35 l=160
XCF1  nflt   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                  $ 8 x 1.8 pF, 17 kHz corner with 640 k
XCF2  nflt   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3  nflt   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4  nflt   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5  nflt   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6  nflt   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7  nflt   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF8  nflt   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* The floor mirror gate is filtered because bias noise through the floor
* current would otherwise dominate the ring's jitter. fast shorts the filter
* resistor during the bias wait, so the gate settles in well under 1 us
* instead of the 9 us time constant.
XMBN  ib     fast   nflt vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBP  ib     fast_n nflt vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

XMFL  vbp    nflt   vss  vss sky130_fd_pr__nfet_01v8     w=230  l=2    ad=66.7  as=66.7  pd=460.6 ps=460.6  $ x115 of XMIB, 1.3 mA floor straight into the vbp diode

* -----------------------------------------------------------------------------
* Control path
* -----------------------------------------------------------------------------
* XMV sinks from the vbp diode directly, with no mirror of its own, so the
* control path adds no pole ahead of the bias lines.
XMV   vbp    vctrl  nsrc vss sky130_fd_pr__nfet_01v8_lvt w=64   l=0.5  ad=18.6  as=18.6  pd=128.6 ps=128.6  $ L 0.5 keeps about 0.1 pF on vctrl, a quarter of L 1
XRV   nsrc   vss    vss      sky130_fd_pr__res_high_po   w=32   l=22                                      $ 225 R, 7.2 k over 32 for 32 times the current
Cw_vc vctrl  vss    5f                                                                                    $ wire estimate, filter to v2i

* -----------------------------------------------------------------------------
* Starving references, four ring nodes' devices each
* -----------------------------------------------------------------------------
* Each diode is drawn as four nodes' starving devices, so the lines carry half
* of the ring's current and settle quickly behind the ring gates.
XMPD  vbp    vbp    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=128  l=0.5  ad=37.1  as=37.1  pd=256.6 ps=256.6  $ four times XMSP of a ring node
XMPQ  vbn    vbp    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=128  l=0.5  ad=37.1  as=37.1  pd=256.6 ps=256.6  $ 1:1 copy into the vbn diode
XMND  vbn    vbn    vss  vss sky130_fd_pr__nfet_01v8     w=64   l=0.5  ad=18.6  as=18.6  pd=128.6 ps=128.6  $ four times XMSN of a ring node
Cw_bp vbp    vss    20f                                                                                   $ wire estimate, bias line along the ring
Cw_bn vbn    vss    20f                                                                                   $ wire estimate, bias line along the ring
.ends v2i
