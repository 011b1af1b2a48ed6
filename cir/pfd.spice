* =============================================================================
* pfd.spice : tristate PFD with phase-sign arbiter
* =============================================================================
.subckt pfd vdd vss ref fb up upb dn dnb sign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6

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
* pump's unequal PMOS and NMOS switch loads do not skew its decision. The
* trim loads hang on their outputs, behind the inverters, so a trim code
* never moves the pump's timing.
XMN60 upa  nu  vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ resets upa well within a 5 ns cycle
XMP60 upa  nu  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sets the trim step, 1.5 ps at tt with w=3
XMN61 dna  nd  vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ resets dna well within a 5 ns cycle
XMP61 dna  nd  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sets the trim step, 1.5 ps at tt with w=3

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
* Arbiter trim
* -----------------------------------------------------------------------------
* Each unit is a PMOS gate on upa or dna. With its source and drain at vdd
* the channel is inverted while the node rises through the mutex's
* threshold, and with them at vss it is off, so a unit adds load only on the
* rising edge that the arbiter decides on. Code c turns on c units on upa and
* 127 - c on dna, and a fixed unit on dna (and an idle one on upa) makes the
* two sides equal at code 64. Bit k is 2^k unit devices in parallel (m, and
* mult for their mismatch), because the kit's models bin and shift a wide or
* multi-finger device by its total width, so it would not equal its count of
* units.

* The loads' channel charge flows through these drivers on every rising
* edge of upa and dna, so each bit gets one driver unit per load unit. A
* shared driver would bounce with its bit's weight, and bit 6 would then
* weigh less than bits 0 to 5 together.
XTN0p tn0  trim0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1  mult=1   $ one driver unit per load unit
XTN0n tn0  trim0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  mult=1   $ one driver unit per load unit
XTN1p tn1  trim1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2  mult=2
XTN1n tn1  trim1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2  mult=2
XTN2p tn2  trim2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4  mult=4
XTN2n tn2  trim2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4  mult=4
XTN3p tn3  trim3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=8  mult=8
XTN3n tn3  trim3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8  mult=8
XTN4p tn4  trim4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=16 mult=16
XTN4n tn4  trim4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16
XTN5p tn5  trim5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=32 mult=32
XTN5n tn5  trim5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32
XTN6p tn6  trim6  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=64 mult=64
XTN6n tn6  trim6  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64

* the true levels come through a second stage, so both sides switch alike
XTP0p tp0  tn0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1  mult=1   $ one driver unit per load unit
XTP0n tp0  tn0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  mult=1   $ one driver unit per load unit
XTP1p tp1  tn1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2  mult=2
XTP1n tp1  tn1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2  mult=2
XTP2p tp2  tn2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4  mult=4
XTP2n tp2  tn2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4  mult=4
XTP3p tp3  tn3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=8  mult=8
XTP3n tp3  tn3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8  mult=8
XTP4p tp4  tn4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=16 mult=16
XTP4n tp4  tn4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16
XTP5p tp5  tn5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=32 mult=32
XTP5n tp5  tn5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32
XTP6p tp6  tn6  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=64 mult=64
XTP6n tp6  tn6  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64

* up side, on for a 1
XLU0  tp0  upa tp0  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  mult=1   $ unit load, about 0.5 fF
XLU1  tp1  upa tp1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2  mult=2   $ 2 units
XLU2  tp2  upa tp2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4  mult=4   $ 4 units
XLU3  tp3  upa tp3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8  mult=8   $ 8 units
XLU4  tp4  upa tp4  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16  $ 16 units
XLU5  tp5  upa tp5  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32  $ 32 units
XLU6  tp6  upa tp6  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64  $ 64 units
XLUX  vss  upa vss  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  mult=1   $ idle unit, matches the fixed one on dna

* dn side, on for a 0
XLD0  tn0  dna tn0  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  mult=1   $ unit load, about 0.5 fF
XLD1  tn1  dna tn1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2  mult=2   $ 2 units
XLD2  tn2  dna tn2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4  mult=4   $ 4 units
XLD3  tn3  dna tn3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8  mult=8   $ 8 units
XLD4  tn4  dna tn4  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16  $ 16 units
XLD5  tn5  dna tn5  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32  $ 32 units
XLD6  tn6  dna tn6  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=64 mult=64  $ 64 units
XLDX  vdd  dna vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1  mult=1   $ fixed unit, evens the sides at code 64

Cw14  upa  vss 3f   $ wire estimate, along the up-side loads
Cw15  dna  vss 3f   $ wire estimate, along the dn-side loads

* -----------------------------------------------------------------------------
* Retiming on the falling edge of ref
* -----------------------------------------------------------------------------
XRI   ref  vss vss vdd vdd refb          sky130_fd_sc_hd__inv_1
XFS   refb hq  vss vss vdd vdd sign      sky130_fd_sc_hd__dfxtp_1

Cw8   ma   vss 2f   $ wire estimate
Cw9   mb   vss 2f   $ wire estimate
.ends pfd
