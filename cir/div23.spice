* =============================================================================
* div23.spice : TSPC 2/3 divider cell
* =============================================================================

.subckt div23 vdd vss in modin p out modout

* -----------------------------------------------------------------------------
* Static inputs to the toggle flop
* -----------------------------------------------------------------------------
XMPP  p_n    p      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ static, latched once a cycle
XMNP  p_n    p      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The toggle flop takes modout inverted once more rather than mod_n, so that a
* change reaches it two stages later, after it has evaluated (TSPC hold at the
* swallow edge).
XMPD  mod_nd modout vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ two stages of hold margin
XMND  mod_nd modout vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Toggle flop, out <= NOR(out, modout AND p)
* -----------------------------------------------------------------------------
* The clocked pfet sits next to tog1, so the stack cannot share charge onto it
* while in is high.
XMT1  tsa    tog_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ three in series on the swallow path, the slowest
XMT2  tsb    mod_nd vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3  tsa    p_n    tsb  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4  tog1   in     tsa  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5  tog1   tog_n  tsc  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series, matches the pull-up
XMT6  tsc    mod_nd vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7  tsc    p_n    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMT8  tog2   in     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ precharge, one gate load
XMT9  tog2   tog1   tsd  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ evaluate well inside the hold margin
XMT10 tsd    in     vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

XMT11 tog_n  tog2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives out stage and feedback
XMT12 tog_n  in     tse  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMT13 tse    tog2   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

XMT14 out    tog_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ next cell clock, 15 fF, 45 ps at tt (inverter table)
XMT15 out    tog_n  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* The third stage floats while in is low. The keepers hold it, because the mmd
* stops the clock of its fourth cell for as long as that cell is bypassed.
XMT16 tog_n  out    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper, under 1/10 of stage 3
XMT17 tog_n  out    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Mod flop, modout <= modin AND out
* -----------------------------------------------------------------------------
XMM1  msa    modin  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ two in series
XMM2  msa    out    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMM3  mod1   in     msa  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMM4  mod1   modin  msb  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM5  msb    out    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMM6  mod2   in     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as the toggle flop
XMM7  mod2   mod1   msd  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMM8  msd    in     vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

XMM9  mod_n  mod2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM10 mod_n  in     mse  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMM11 mse    mod2   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

XMM12 modout mod_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ modin of the cell before, about 8 fF
XMM13 modout mod_n  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMM14 mod_n  modout vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper
XMM15 mod_n  modout vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends div23
