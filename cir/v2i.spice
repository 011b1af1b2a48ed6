* =============================================================================
* v2i.spice : control voltage to ring starving biases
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

XMFL  nfl    nflt   vss  vss sky130_fd_pr__nfet_01v8     w=7.2  l=2    ad=2.09  as=2.09  pd=14.98 ps=14.98  $ x3.6 of the diode, 36 uA floor: slowest band under 500 MHz at ff -40 C
XMPF  nfl    nfl    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMPG  vbn    nfl    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Control path
* -----------------------------------------------------------------------------
XMV   nvc    vctrl  nsrc vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ low Vt: conducts from 0.5 V, gm/ID 16 at 1 uA/um
XRV   nsrc   vss    vss      sky130_fd_pr__res_high_po   w=1    l=22                                      $ 7.2 k, span keeps band 0 near 890 MHz at ss 125 C
XMPX  nvc    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ VSG 1.0 V at ss -40 C leaves XMV 0.2 V above saturation at 1.14 V
XMPY  vbn    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
Cw_vc vctrl  vss    5f                                                                                    $ wire estimate, filter to v2i

* -----------------------------------------------------------------------------
* Starving references, mirrored x8 in every ring node
* -----------------------------------------------------------------------------
* No decoupling is placed on vbp and vbn. The ring gates already hold about
* 1 pF on each, and more would slow the bias after a step in vctrl.
XMND  vbn    vbn    vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMNQ  vbp    vbn    vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPD  vbp    vbp    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cw_bp vbp    vss    20f                                                                                   $ wire estimate, bias line along the ring
Cw_bn vbn    vss    20f                                                                                   $ wire estimate, bias line along the ring
.ends v2i
