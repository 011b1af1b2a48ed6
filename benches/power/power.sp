lumphase power bench, analog top in lock at 800 MHz
* =============================================================================
* power.sp : supply current of each block in integer-mode lock
* =============================================================================
.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Simulator options
* -----------------------------------------------------------------------------
* Same options as the loop decks, so that the snapshot taken with them carries
* over unchanged.
.option reltol=1e-3 rshunt=1e10 klu
.include @ROOT@/cir/mmd.spice
.include @TOP@

* -----------------------------------------------------------------------------
* Supply and logic levels
* -----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VLO    lo      0  0
VHI    hi      0  {vdd}
VST    start   0  0
VCPE   cp_en   0  {vdd}

* -----------------------------------------------------------------------------
* Reference, 50 ohm source into the top's clock buffer
* -----------------------------------------------------------------------------
VREF   ref_src 0  pwl(@REF_PWL@)
RREF   ref_src ref 50

* -----------------------------------------------------------------------------
* Analog top, ratio and DTC code held as the modulator holds them in integer mode
* -----------------------------------------------------------------------------
XTOP   vdd 0 ref lo lo start lo lo cp_en @ICP@ @BAND@
+      @RATIO@
+      @CODE@
+      lo lo lo lo lo lo hi
+      clk_ref clk_div sign vhi vlo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl  lumphase
Cl_ref clk_ref 0 2f    $ logic input load
Cl_div clk_div 0 2f    $ logic input load
Cl_sgn sign    0 2f    $ logic input load
Cl_hi  vhi     0 2f    $ logic input load
Cl_lo  vlo     0 2f    $ logic input load

* -----------------------------------------------------------------------------
* Start in lock
* -----------------------------------------------------------------------------
@INITIAL@

* The PFD flip-flops take an arbitrary state at the operating point, so their
* reset line is held low through it and both start cleared.
.ic v(xtop.xpfd.rstb)=0

* -----------------------------------------------------------------------------
* Run until two cycles in a row agree
* -----------------------------------------------------------------------------
* The run pauses once each cycle's closing reference edge has passed the DTC,
* and ends when that cycle's supply current lies within @STEADY@ of the one
* before, or at the last bound.
.control
set wr_singlescale
set wr_vecnames
save @VECTORS@
compose bounds values @BOUNDS@
let last = length(bounds) - 1
let cycle = 1
let previous = 0
let pause = bounds[1] + @TAIL@
stop when time > $&pause
tran @STEP@ @STOP@ 0 @TMAX@

while cycle <= last
  let opening = bounds[cycle - 1]
  let closing = bounds[cycle]
  meas tran cycle_supply avg i(vdd) from=$&opening to=$&closing
  let change = abs(cycle_supply - previous)
  let previous = cycle_supply
  if cycle > 1
    if change <= @STEADY@ * abs(cycle_supply)
      break
    end
  end
  let cycle = cycle + 1
  if cycle > last
    break
  end
  let pause = bounds[cycle] + @TAIL@
  delete all
  stop when time > $&pause
  resume
end

rusage all
wrdata @OUTPUT@ @VECTORS@
.endc
.end
