* =============================================================================
* cp.spice : current-steering charge pump with replica-matched source
* =============================================================================
.subckt cp vdd vss up upb dn dnb ib icp0 icp1 en out

* -----------------------------------------------------------------------------
* NMOS reference, resistor-biased low-voltage cascode
* -----------------------------------------------------------------------------
* ib enters at the cascode gate. The 20 k drop sets the bottom devices' Vds
* near 0.15 V, so both stacks fit below 0.45 V at the output. Every mirror is
* built from repeated unit devices because the kit's width bins alone move a
* 2.5:1 ratio by 2 %. Cascodes are short units of the mirror's W/L, because
* their drains load the steering nodes (see the source array).
XRN   ib   vbn  vss sky130_fd_pr__res_high_po w=0.69 l=41.3   $ 20 k, 0.2 V at 10 uA
XMN1a  vbn   ib    xn1   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode unit 2/0.5, W/L of the mirror unit
XMN1b  vbn   ib    xn1   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2a  xn1   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror unit 4/1 at 5 uA, two take ib
XMN2b  xn1   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* PMOS reference
* -----------------------------------------------------------------------------
* LVT PMOS keeps vbpc near 0.6 V at ss cold, which the NMOS copy needs. The
* match servo trims this branch's current at vbp, which every source unit
* mirrors.
XMN3a  vbpc  ib    xn2   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of XMN1
XMN3b  vbpc  ib    xn2   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4a  xn2   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of XMN2, 10 uA
XMN4b  xn2   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP   vbp  vbpc vss sky130_fd_pr__res_high_po w=0.69 l=62.5   $ 30 k, wider bottom Vsd for hot LVT
XMP1a  vbp   vbpc  xp1   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode unit 4/0.5, W/L of the mirror unit
XMP1b  vbp   vbpc  xp1   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a  xp1   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ mirror unit 16/2 at 5 uA, L 2 against DIBL
XMP2b  xp1   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* -----------------------------------------------------------------------------
* Enable and code decode
* -----------------------------------------------------------------------------
XMN10 enb   en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP10 enb   en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN11 ena   enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP11 ena   enb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMN12 enbb  en   xd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN13 xd1   icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP12 enbb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP13 enbb  icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN14 enba  enbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP14 enba  enbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMN15 encb  en   xd2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN16 xd2   icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP15 encb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP16 encb  icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN17 enca  encb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP17 enca  encb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Segment gate switches
* -----------------------------------------------------------------------------
* A segment is turned off at its cascode gate, which costs no headroom. An
* off source segment also has its bottom gate lifted to vdd and its middle
* node pulled to vss, so its LVT cascode is held with the gate above the
* source. Without the pull-down, two stacked off LVT units leak 13 nA each
* into pu at ff 125 C, which the replica cannot see (0.7 % of code 0).
XMN20 gna   ena  ib   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP20 gna   enb  ib   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN21 gna   enb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN22 gnb   enba ib   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP22 gnb   enbb ib   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN23 gnb   enbb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN24 gnc   enca ib   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP24 gnc   encb ib   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN25 gnc   encb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMN30 gpa   ena  vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP30 gpa   enb  vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP31 gpa   ena  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN32 gpb   enba vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP32 gpb   enbb vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP33 gpb   enba vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN34 gpc   enca vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP34 gpc   encb vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP35 gpc   enca vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMN36 hpb   enba vbp  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP36 hpb   enbb vbp  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP37 hpb   enba vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN38 hpc   enca vbp  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP38 hpc   encb vbp  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP39 hpc   enca vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN46 hpa   ena  vbp  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP46 hpa   enb  vbp  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP47 hpa   ena  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* middle nodes of off source segments
XMN47 spa   enb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN48 spb   enbb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN49 spc   encb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Down sink: 25 uA always, 25 uA on icp0, 50 uA on icp1
* -----------------------------------------------------------------------------
XMN40a  pd    gna   sna   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ segment A, 5 units
XMN40b  pd    gna   sna   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN40c  pd    gna   sna   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN40d  pd    gna   sna   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN40e  pd    gna   sna   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN41a  sna   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN41b  sna   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN41c  sna   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN41d  sna   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN41e  sna   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN42a  pd    gnb   snb   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ segment B, 5 units
XMN42b  pd    gnb   snb   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN42c  pd    gnb   snb   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN42d  pd    gnb   snb   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN42e  pd    gnb   snb   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN43a  snb   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN43b  snb   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN43c  snb   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN43d  snb   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN43e  snb   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN44a  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ segment C, 10 units
XMN44b  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN44c  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN44d  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN44e  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN44f  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN44g  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN44h  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN44i  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN44j  pd    gnc   snc   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN45a  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45b  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45c  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45d  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45e  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45f  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45g  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45h  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45i  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45j  snc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Up source, same segments
* -----------------------------------------------------------------------------
* The cascodes are 4/0.5 units rather than the mirror's 16/2. Their drains and
* gate overlaps make up most of pu, and a smaller pu both moves less charge
* per mV between vbuf and out and recovers faster after each switch-over,
* which had left the up side 0.13 fC long at tt and at ff 125 C.
XMP40a  pu    gpa   spa   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ segment A, 5 units
XMP40b  pu    gpa   spa   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP40c  pu    gpa   spa   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP40d  pu    gpa   spa   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP40e  pu    gpa   spa   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP41a  spa   hpa   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP41b  spa   hpa   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP41c  spa   hpa   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP41d  spa   hpa   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP41e  spa   hpa   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP42a  pu    gpb   spb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ segment B, 5 units
XMP42b  pu    gpb   spb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP42c  pu    gpb   spb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP42d  pu    gpb   spb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP42e  pu    gpb   spb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP43a  spb   hpb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP43b  spb   hpb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP43c  spb   hpb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP43d  spb   hpb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP43e  spb   hpb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP44a  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ segment C, 10 units
XMP44b  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44c  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44d  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44e  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44f  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44g  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44h  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44i  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44j  pu    gpc   spc   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP45a  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45b  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45c  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45d  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45e  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45f  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45g  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45h  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45i  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP45j  spc   hpc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* LVT PMOS so that the up switch still conducts with out at 0.45 V.
XMP50 out  upb  pu   vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ LVT minimum L, 100 uA at x2
XMP51 vbuf up   pu   vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN50 out  dn   pd   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 100 uA at x2
XMN51 vbuf dnb  pd   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Every drive line carries one PMOS and one NMOS switch gate, so up, upb, dn
* and dnb see equal loads and the two switch pairs change over together.
XMD1  vbuf up   vbuf vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ dummy
XMD2  vbuf upb  vbuf vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ dummy
XMD3  vbuf dn   vbuf vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ dummy
XMD4  vbuf dnb  vbuf vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ dummy

* -----------------------------------------------------------------------------
* Idle-branch buffer, rail-to-rail folded cascode
* -----------------------------------------------------------------------------
* The NMOS pair works above about 0.6 V and the PMOS pair below about 1 V, and
* both fold into the same cascoded output. Each pair's drains sit on folding
* nodes that do not move with out, so the pair stays balanced at every vout
* and vbuf follows out within 0.7 mV from 0.45 to 1.25 V. Every mV between
* them moves about 0.07 fC a pulse through the steering nodes, 1.4 ps at
* 50 uA.
XMP60a  f1    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 15 uA a side, three units
XMP60b  f1    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP60c  f1    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP61a  f2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP61b  f2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP61c  f2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP62a  o1    vbpc  f1    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ long cascodes for output resistance
XMP62b  o1    vbpc  f1    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP63a  vbuf  vbpc  f2    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP63b  vbuf  vbpc  f2    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

XMN64a  o1    ib    g1    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ long cascodes for output resistance
XMN64b  o1    ib    g1    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN64c  o1    ib    g1    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN65a  vbuf  ib    g2    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN65b  vbuf  ib    g2    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN65c  vbuf  ib    g2    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN66a  g1    o1    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 7.5 to 22.5 uA as the pairs share
XMN66b  g1    o1    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN66c  g1    o1    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN67a  g2    o1    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN67b  g2    o1    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN67c  g2    o1    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMN68a  tn    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 15 uA tail
XMN68b  tn    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN68c  tn    vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN69   f1    out   tn    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ small, its gate adds to C2
XMN70   f2    vbuf  tn    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP71a  tp    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 15 uA tail
XMP71b  tp    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP71c  tp    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP72   g1    out   tp    vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ small, its gate adds to C2
XMP73   g2    vbuf  tp    vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

XCB   vbuf vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF, holds vbuf through a pulse

* -----------------------------------------------------------------------------
* Replica and match servo
* -----------------------------------------------------------------------------
* One source unit and one sink unit in series through on-switches at the code
* 1 density. The servo holds their middle node vrep at out by trimming the
* PMOS reference current, so the source equals the sink at the output's own
* voltage for every code. Its halves are NMOS and PMOS pairs, for the same
* input range as the buffer, and their 0.3 to 0.6 uA tails bound the trim to
* a few percent of the 10 uA reference. The servo has no integrator, so vrep
* settles away from out by the trim current over gm (up to 50 mV at ff
* 125 C), across the replica's cascodes.
XMP80   sr    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ source unit
XMP81   pr    vbpc  sr    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP82   vrep  vss   pr    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78   $ XMP50 at 5 uA, always on
XMN82   vrep  vdd   nr    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ XMN50 at 5 uA, always on
XMN81   nr    ib    snr   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ sink unit
XMN80   snr   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCR   vrep vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF, crossover near 0.5 MHz, vbp pole 3.6 MHz or above

* NMOS half, output into vbp
XMN83   ts1   vbn   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 0.4 to 0.6 uA tail, weak inversion
XMN84   na    vrep  ts1   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN85   vbp   out   ts1   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP84   na    na    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP85   vbp   na    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS half, folded up into vbp
XMP86   ts2   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 0.3 uA tail, weak inversion
XMP87   pa    vrep  ts2   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP88   pb    out   ts2   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN87   pa    pa    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN88   pb    pb    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN89   vbp   pa    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN90   pm    pb    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP89   pm    pm    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP90   vbp   pm    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw1   pu   vss  10f   $ wire estimate, source array to switches
Cw2   pd   vss  10f   $ wire estimate, sink array to switches
Cw3   vbuf vss  5f    $ wire estimate
Cw4   vbp  vss  20f   $ wire estimate, gate line to every source unit
Cw5   f1   vss  2f    $ wire estimate
Cw6   f2   vss  2f    $ wire estimate
Cw7   g1   vss  2f    $ wire estimate
Cw8   g2   vss  2f    $ wire estimate
Cw9   vrep vss  2f    $ wire estimate
.ends cp
