* =============================================================================
* vwin.spice : clocked window comparators on vctrl
* =============================================================================
.subckt vwin vdd vss clk vctrl hi lo

* -----------------------------------------------------------------------------
* Threshold ladder, 5 and 12 of 18 units (0.50 and 1.20 V at 1.80 V)
* -----------------------------------------------------------------------------
XRL1   r1    vss   vss sky130_fd_pr__res_high_po w=0.69 l=20.08   $ 10 k unit, 10 uA at 1.8 V
XRL2   r2    r1    vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL3   r3    r2    vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL4   r4    r3    vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL5   tlo   r4    vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL6   r6    tlo   vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL7   r7    r6    vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL8   r8    r7    vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL9   r9    r8    vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL10  r10   r9    vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL11  r11   r10   vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL12  thi   r11   vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL13  r13   thi   vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL14  r14   r13   vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL15  r15   r14   vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL16  r16   r15   vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL17  r17   r16   vss sky130_fd_pr__res_high_po w=0.69 l=20.08
XRL18  vdd   r17   vss sky130_fd_pr__res_high_po w=0.69 l=20.08

XCLO   tlo   vss  sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6   $ 4 pF, holds the tap through kickback
XCHI   thi   vss  sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6   $ 4 pF

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------
XMN1   clkb  clk   vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1   clkb  clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2   clkc  clkb  vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2   clkc  clkb  vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* High comparator, NMOS StrongARM, decides on the rising edge of clk
* -----------------------------------------------------------------------------
XMN10  ht    clkc  vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tail
XMN11  hx1   vctrl ht    vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small pair, less kickback into the tap
XMN12  hx2   thi   ht    vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN13  hn    hp    hx1   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN14  hp    hn    hx2   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP13  hn    hp    vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP14  hp    hn    vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP15  hn    clkc  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ precharge
XMP16  hp    clkc  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP17  hx1   clkc  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP18  hx2   clkc  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The decision is buffered before the hold latch, so the latch's change of
* state does not couple back into the comparator and make it hysteretic.
XMN19  hsn   hn    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP19  hsn   hn    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN29  hsp   hp    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP29  hsp   hp    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold latch: hsn rises when vctrl is above thi, and sets hq
XMN20  hqb   hsn   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN21  hqb   hq    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP20  hqb   hsn   hs1   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP21  hs1   hq    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN22  hq    hsp   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN23  hq    hqb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP22  hq    hsp   hs2   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP23  hs2   hqb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN24  hib   hq    vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP24  hib   hq    vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN25  hi    hib   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP25  hi    hib   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Low comparator, PMOS StrongARM, decides on the rising edge of clk
* -----------------------------------------------------------------------------
* LVT inputs keep the tail in saturation with 0.48 V inputs at ss cold.
XMP30  lt    clkb  vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail
XMP31  lx1   vctrl lt    vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small pair, less kickback into the tap
XMP32  lx2   tlo   lt    vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP33  ln    lp    lx1   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP34  lp    ln    lx2   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN33  ln    lp    vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN34  lp    ln    vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN35  ln    clkb  vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ reset
XMN36  lp    clkb  vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN37  lx1   clkb  vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN38  lx2   clkb  vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMN39  lsn   ln    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP39  lsn   ln    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN49  lsp   lp    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP49  lsp   lp    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold latch: lsn falls when vctrl is below tlo, and sets lq
XMN40  lq    lsn   ls1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN41  ls1   lqb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP40  lq    lsn   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP41  lq    lqb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN42  lqb   lsp   ls2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN43  ls2   lq    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP42  lqb   lsp   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP43  lqb   lq    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN44  lob   lq    vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP44  lob   lq    vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN45  lo    lob   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP45  lo    lob   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw1    clkc  vss  3f   $ wire estimate, to both comparators
Cw2    thi   vss  3f   $ wire estimate, ladder to comparator
Cw3    tlo   vss  3f   $ wire estimate, ladder to comparator
.ends vwin
