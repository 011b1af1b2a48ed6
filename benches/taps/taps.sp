lumphase taps bench, preset ladder taps at the analog top's vctrl
* =============================================================================
* taps.sp : vctrl with preset, and with preset and preset_hi, at the top's pins
* =============================================================================
.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Simulator options
* -----------------------------------------------------------------------------
* rshunt lets the operating point of the top converge while the mmd's dynamic
* nodes float with the ring at rest, as in the loop decks.
.option rshunt=1e10 klu
.include @ROOT@/cir/mmd.spice
.include @ROOT@/cir/lumphase.spice

* -----------------------------------------------------------------------------
* Supply and logic levels
* -----------------------------------------------------------------------------
* The reference is held low and start high, so the ring rests at 10100101 and
* nothing switches. The pump is disabled, so vctrl sits at whichever tap the
* preset lines select. preset_hi is the logic's line, driven at the top's pin
* of that name, low and then high; a top without that pin leaves it
* unconnected.
VDD    vdd       0  {vdd}
VLO    lo        0  0
VHI    hi        0  {vdd}
VPH    preset_hi 0  0

XTOP   @PORTS@  lumphase
Cl_ref clk_ref 0 2f    $ logic input load
Cl_div clk_div 0 2f    $ logic input load
Cl_sgn sign    0 2f    $ logic input load
Cl_hi  vhi     0 2f    $ logic input load
Cl_lo  vlo     0 2f    $ logic input load

* -----------------------------------------------------------------------------
* Initial state
* -----------------------------------------------------------------------------
* With the ring at rest the mmd's dynamic and keeper nodes have no unique
* operating point, and the whole top's operating point had not converged
* after five minutes of gmin stepping at ff -40 C. The mmd is held through
* each operating point at a state of its own fit, as in the loop decks. The
* operating point of a transient honours .ic where .op does not, so each tap
* is the point at time 0 of a 2 ps transient. A run from zero at ff -40 C
* settled on the same taps within 0.1 mV; at ff 125 C runs that let vctrl
* settle over microseconds took over six minutes.
@INITIAL@

* -----------------------------------------------------------------------------
* vctrl at each preset_hi level
* -----------------------------------------------------------------------------
.control
tran 1p 2p
let lower = v(vctrl)[0]
echo "tap_lower_v = $&lower"
alter VPH dc = @VDD@
tran 1p 2p
let upper = v(vctrl)[0]
echo "tap_upper_v = $&upper"
.endc
.end
