* =============================================================================
* bias_ptat.spice : bias with a PTAT-weighted ring floor current
* =============================================================================
.subckt bias vdd vss en_n ib_v2i ib_dtc ib_cp

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
XMEN  en     en_n vss vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMEP  en     en_n vdd vdd sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26

* off state: PMOS gates to vdd, NMOS gates to vss
XMD1  vbp    en   vdd vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMD2  vbc    en   vdd vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMD3  vcp    en   vdd vdd sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMD4  vbn    en_n vss vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMD5  nb     en_n vss vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Beta multiplier, PTAT
* -----------------------------------------------------------------------------
* LVT PMOS throughout: the plain pfet_01v8 needs about 1.2 V of Vsg at these
* densities, which leaves no room for the NMOS side at 1.71 V and -40 C.
XMP1  vbp    vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PTAT unit, 3.3 uA, gm/ID 9.8
XMP2  vbn    vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of XMP1
XM1   vbn    vbn  vss vss sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ gm/ID 15, 0.8 uA/um
XM2a  vbp    vbn  ns  vss sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ K = 4 copies of XM1
XM2b  vbp    vbn  ns  vss sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2c  vbp    vbn  ns  vss sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2d  vbp    vbn  ns  vss sky130_fd_pr__nfet_01v8     w=4     l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XRS   ns     vss  vss sky130_fd_pr__res_high_po       w=0.69  l=41.3                                      $ 20 k, 66 mV of dVgs at 3.3 uA
Cw1   vbp    vss  20f   $ wire estimate, PMOS gate line to the outputs
Cw2   vbn    vss  10f   $ wire estimate

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* nst stays high while vbn is below the LVT threshold, and XMS3 then pulls
* current from the PMOS diode into vbn. Once the core runs, XMS2 holds nst low.
XMS1  nst    en_n vdd vdd sky130_fd_pr__pfet_01v8     w=0.42  l=15   ad=0.12 as=0.12 pd=1.42  ps=1.42   $ 0.7 uA pull-up, L 20 trips the ss model check
XMS2  nst    vbn  vss vss sky130_fd_pr__nfet_01v8_lvt w=2     l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ sinks XMS1 with vbn above 0.5 V
XMS3  vbp    nst  vbn vss sky130_fd_pr__nfet_01v8     w=1     l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
XMS4  nst    en_n vss vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Vgs over R, CTAT
* -----------------------------------------------------------------------------
* XM3 runs in weak inversion from the PTAT unit, and XM4 forces its Vgs across
* XR2. LVT devices hold nb at 1.14 V at ss, 1.71 V and -40 C, which leaves
* XMP3 0.57 V of Vsd.
XMP3  nb     vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8     l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PTAT unit into XM3
XM3   nb     na   vss vss sky130_fd_pr__nfet_01v8_lvt w=40    l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 0.08 uA/um, gm/ID 24, -0.63 mV/K
XM4   vbc    nb   na  vss sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58  $ gm/ID 21 at 4.6 uA
XR2   na     vss  vss sky130_fd_pr__res_high_po       w=0.35  l=90                                        $ 90 k, 4.6 uA at 0.42 V
XMP4  vbc    vbc  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10    l=2    ad=2.9  as=2.9  pd=20.58 ps=20.58  $ CTAT unit, 4.6 uA, gm/ID 9.5
XCB   nb     vss  sky130_fd_pr__cap_mim_m3_1          w=22    l=22                                        $ 1 pF, dominant pole of the XM3 loop
Cw3   vbc    vss  20f   $ wire estimate, PMOS gate line to the outputs

* -----------------------------------------------------------------------------
* Flat outputs
* -----------------------------------------------------------------------------
* The DTC's PTAT and CTAT shares are 4.4 and 5.6 uA. The widths include the
* +2.4 % that the outputs gain over their diodes from the higher Vsd at a
* consumer diode near 0.8 V. The ring's floor takes 6.5 and 3.5 uA, a slope
* of about +0.08 %/K, because a starved ring at a fixed current slows by
* about 5 % per 60 C where the floor sets its current.
XMVP  ib_v2i vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.47 l=2    ad=4.49 as=4.49 pd=31.52 ps=31.52  $ 1.94 PTAT units
XMVC  ib_v2i vbc  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.38  l=2    ad=2.14 as=2.14 pd=15.34 ps=15.34  $ 0.74 CTAT units
XMTP  ib_dtc vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.47 l=2    ad=3.04 as=3.04 pd=21.52 ps=21.52  $ 1.31 PTAT units
XMTC  ib_dtc vbc  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.81 l=2    ad=3.42 as=3.42 pd=24.2  ps=24.2   $ 1.18 CTAT units

* -----------------------------------------------------------------------------
* Pump current, vdd/2 over ten filter-resistor units
* -----------------------------------------------------------------------------
* Each unit of XRC1-XRC10 is drawn as the loop filter resistor (w 1.41, l 36.95),
* so the pump current times the filter resistor is vdd/20 at every corner.
XMD6  ltop   en_n vdd vdd sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 0.2 % of the ladder
XRL1  ltop   vh   vss sky130_fd_pr__res_high_po       w=0.35  l=100                                       $ 100 k half
XRL2  vh     vss  vss sky130_fd_pr__res_high_po       w=0.35  l=100

* error amplifier, NMOS pair at vdd/2
XMT   nt     vbn  vss vss sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 0.7 uA tail, a quarter of XM1
XMA   nd     nx   nt  vss sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ gm/ID 24, weak inversion
XMB   vcp    vh   nt  vss sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
XML1  nd     nd   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
XML2  vcp    nd   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
XCC   vcp    vdd  sky130_fd_pr__cap_mim_m3_1          w=31.5  l=31.5                                      $ 2 pF, 7 MHz loop crossover

* pass device and its copy share gate and Vsd within 0.1 V
XMPP  nx     vcp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20    l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 10 uA, 0.5 uA/um, gm/ID 9.1
XMPO  ib_cp  vcp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20    l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 1:1 copy of XMPP

XRC1  nx     nc1  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC2  nc1    nc2  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC3  nc2    nc3  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC4  nc3    nc4  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC5  nc4    nc5  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC6  nc5    nc6  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC7  nc6    nc7  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC8  nc7    nc8  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC9  nc8    nc9  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
XRC10 nc9    vss  vss sky130_fd_pr__res_high_po       w=1.41  l=36.95
Cw4   vcp    vss  10f   $ wire estimate
Cw5   nx     vss  10f   $ wire estimate, resistor string
.ends bias
