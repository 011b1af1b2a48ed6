* =============================================================================
* pfd.spice : tristate PFD with phase-sign arbiter
* =============================================================================
.subckt pfd vdd vss ref fb up upb dn dnb sign

* -----------------------------------------------------------------------------
* Edge flip-flops and reset
* -----------------------------------------------------------------------------
XFU   ref  vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
XFD   fb   vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1
XRST  qu   qd  vss vss vdd vdd rstn     sky130_fd_sc_hd__nand2_1

* The reset is stretched by two buffers, so that the slower flip-flop is
* cleared before the faster one ends the pulse and the pulse stays above
* 150 ps at ff.
XRD1  rstn vss vss vdd vdd rstd         sky130_fd_sc_hd__buf_1
XRD2  rstd vss vss vdd vdd rstb         sky130_fd_sc_hd__buf_1

Cw1   qu   vss 3f   $ wire estimate
Cw2   qd   vss 3f   $ wire estimate
Cw3   rstb vss 4f   $ wire estimate, to both flip-flops

* -----------------------------------------------------------------------------
* Pump drivers
* -----------------------------------------------------------------------------
* Each switch pair is driven make-before-break from a cross-coupled NOR, so
* the pump's steering nodes never float. The charge then follows the
* midpoints of the overlaps, which do not move with vctrl. Both sides use the
* same NOR and the dn side takes one inverter more, so up and dn pulses keep
* equal widths whatever the inverter rise and fall delays.
XMN1  nu   qu   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one NOR input and the arbiter
XMP1  nu   qu   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives one NOR input and the arbiter
XMN2  nd   qd   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one NOR input and the arbiter
XMP2  nd   qd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives one NOR input and the arbiter

XMN10a xu   qu   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-down, about 8 fF load
XMN10b xu   yu   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-down, about 8 fF load
XMP10a xu   qu   su1  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS at 4x to match the pull-down
XMP10b su1  yu   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS at 4x to match the pull-down
XMN11a yu   nu   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-down, about 8 fF load
XMN11b yu   xu   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-down, about 8 fF load
XMP11a yu   nu   su2  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS at 4x to match the pull-down
XMP11b su2  xu   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS at 4x to match the pull-down
XMN12a xd   qd   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-down, about 8 fF load
XMN12b xd   yd   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-down, about 8 fF load
XMP12a xd   qd   sd1  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS at 4x to match the pull-down
XMP12b sd1  yd   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS at 4x to match the pull-down
XMN13a yd   nd   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-down, about 8 fF load
XMN13b yd   xd   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR pull-down, about 8 fF load
XMP13a yd   nd   sd2  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS at 4x to match the pull-down
XMP13b sd2  xd   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series PMOS at 4x to match the pull-down

* upb and up, two stages
XMN20 xu1  xu   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter into the final driver
XMP20 xu1  xu   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter into the final driver
XMN21 yu1  yu   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter into the final driver
XMP21 yu1  yu   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter into the final driver
XMN22 upb  xu1  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 30 fF of switch and dummy gates
XMP22 upb  xu1  vdd  vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 30 fF of switch and dummy gates
XMN23 up   yu1  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 30 fF of switch and dummy gates
XMP23 up   yu1  vdd  vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 30 fF of switch and dummy gates

* dn and dnb, three stages
XMN24 xd1  xd   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter into the final driver
XMP24 xd1  xd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter into the final driver
XMN25 yd1  yd   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter into the final driver
XMP25 yd1  yd   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter into the final driver
XMN26 xd2  xd1  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter into the final driver
XMP26 xd2  xd1  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter into the final driver
XMN27 yd2  yd1  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter into the final driver
XMP27 yd2  yd1  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter into the final driver
XMN28 dn   xd2  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 30 fF of switch and dummy gates
XMP28 dn   xd2  vdd  vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 30 fF of switch and dummy gates
XMN29 dnb  yd2  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 30 fF of switch and dummy gates
XMP29 dnb  yd2  vdd  vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 30 fF of switch and dummy gates

Cw10  xu   vss 1f   $ wire estimate
Cw11  yu   vss 1f   $ wire estimate
Cw12  xd   vss 1f   $ wire estimate
Cw13  yd   vss 1f   $ wire estimate

Cw4   up   vss 5f   $ wire estimate, to the pump
Cw5   upb  vss 5f   $ wire estimate, to the pump
Cw6   dn   vss 5f   $ wire estimate, to the pump
Cw7   dnb  vss 5f   $ wire estimate, to the pump

* -----------------------------------------------------------------------------
* Sign arbiter
* -----------------------------------------------------------------------------
* The arbiter takes nu and nd through its own matched inverters, so the
* pump's unequal PMOS and NMOS switch loads do not skew its decision.
XMN60 upa  nu  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ equal small load on nu and nd
XMP60 upa  nu  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal small load on nu and nd
XMN61 dna  nd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ equal small load on nu and nd
XMP61 dna  nd  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal small load on nu and nd

* mutual exclusion: ma falls if up came first, mb if dn did
XMN62 ma   upa xa  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ symmetric mutex, resolves within the pulse
XMN63 xa   mb  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ symmetric mutex, resolves within the pulse
XMP62 ma   upa vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ symmetric mutex, resolves within the pulse
XMP63 ma   mb  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ symmetric mutex, resolves within the pulse
XMN64 mb   dna xb  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ symmetric mutex, resolves within the pulse
XMN65 xb   ma  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ symmetric mutex, resolves within the pulse
XMP64 mb   dna vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ symmetric mutex, resolves within the pulse
XMP65 mb   ma  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ symmetric mutex, resolves within the pulse

* The decision is buffered before the hold latch, so the latch's own change
* of state does not couple back into ma or mb and make the arbiter hysteretic.
XMN66 sa   ma  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ buffers the decision ahead of the latch
XMP66 sa   ma  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ buffers the decision ahead of the latch
XMN67 sb   mb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ buffers the decision ahead of the latch
XMP67 sb   mb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ buffers the decision ahead of the latch

* hold latch: set by sa, cleared by sb, kept while both are low
XMN68 hq   sb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum hold latch
XMN69 hq   hqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum hold latch
XMP68 hq   sb  hs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum hold latch
XMP69 hs1  hqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum hold latch
XMN70 hqb  sa  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum hold latch
XMN71 hqb  hq  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum hold latch
XMP70 hqb  sa  hs2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum hold latch
XMP71 hs2  hq  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum hold latch

* -----------------------------------------------------------------------------
* Retiming on the falling edge of ref
* -----------------------------------------------------------------------------
XRI   ref  vss vss vdd vdd refb          sky130_fd_sc_hd__inv_1
XFS   refb hq  vss vss vdd vdd sign      sky130_fd_sc_hd__dfxtp_1

Cw8   ma   vss 2f   $ wire estimate
Cw9   mb   vss 2f   $ wire estimate
.ends pfd
