* =============================================================================
* v2i_assist.spice : v2i_native with a regular-Vt assist and 2:1 lines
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

XMFL  nvc    nflt   vss  vss sky130_fd_pr__nfet_01v8     w=40   l=2                                 $ x20 of XMIB, 0.23 mA floor at tt

* -----------------------------------------------------------------------------
* Control path
* -----------------------------------------------------------------------------
* The native device needs about 0.25 V of Vgs, so it conducts at the 0.476 V
* low trip at ss -40 C, where a low-Vt device is cut off. Its source rises to
* 0.9 V at the window's top, which leaves no headroom under a line diode, so
* it sinks from a wide PMOS diode of its own (nvc) together with the floor.
* Junction areas of the new devices are left to the layout.
XMV0  nvc    vctrl  nsrc vss sky130_fd_pr__nfet_03v3_nvt w=64   l=0.5                               $ native, thick oxide, min L 0.5
XMV1  nvc    vctrl  nsrc vss sky130_fd_pr__nfet_03v3_nvt w=64   l=0.5
XRV   nsrc   nsx    vss      sky130_fd_pr__res_high_po   w=16   l=11                                $ 225 R, then 225 R of xhigh_po with its negative slope
XRX0  nsx    vss    vss      sky130_fd_pr__res_xhigh_po  w=5.73 l=2.6
XRX1  nsx    vss    vss      sky130_fd_pr__res_xhigh_po  w=5.73 l=2.6
XRX2  nsx    vss    vss      sky130_fd_pr__res_xhigh_po  w=5.73 l=2.6
XRX3  nsx    vss    vss      sky130_fd_pr__res_xhigh_po  w=5.73 l=2.6
XML   nvc    vctrl  nlsr vss sky130_fd_pr__nfet_01v8     w=64   l=0.5                               $ regular Vt, adds slope from mid-window up
XRL   nlsr   vss    vss      sky130_fd_pr__res_high_po   w=16   l=22
Cw_vc vctrl  vss    5f                                                                              $ wire estimate, filter to v2i

XMPX0 nvc    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5                               $ Vsg about 0.7 V at ss -40 C
XMPX1 nvc    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5
XMPX2 nvc    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5
XMPY0 vbn    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5
XMPZ0 vbn    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5
XMPY1 vbn    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5
XMPZ1 vbn    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5
XMPY2 vbn    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5
XMPZ2 vbn    nvc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=768  l=0.5

* -----------------------------------------------------------------------------
* Starving references
* -----------------------------------------------------------------------------
XMND  vbn    vbn    vss  vss sky130_fd_pr__nfet_01v8     w=256  l=1                                 $ W/L of all eight nodes' XMSN
XMNQ  vbp    vbn    vss  vss sky130_fd_pr__nfet_01v8     w=256  l=1                                 $ copy into the vbp diode
XMPD  vbp    vbp    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=256  l=0.5                               $ W/L of all eight nodes' XMSP
Cw_bp vbp    vss    20f                                                                             $ wire estimate, bias line along the ring
Cw_bn vbn    vss    20f                                                                             $ wire estimate, bias line along the ring
.ends v2i
