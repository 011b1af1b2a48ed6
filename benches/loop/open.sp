lumphase loop bench, open-loop top
* =============================================================================
* open.sp : analog top with vctrl forced and the reference held low
* =============================================================================
.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Simulator options
* -----------------------------------------------------------------------------
* The loop decks run at reltol 1e-3, ten times looser than the project's,
* so that a corner stays near 35 minutes of one core. This line follows the
* header and overrides its reltol, because ngspice keeps the last value set.
*
* rshunt lets the operating point of the top converge while the mmd's dynamic
* nodes float. Every loop deck takes it, so that the fits and the runs see the
* same circuit. At tt it lowers the v2i's filtered mirror gate by 0.3 mV.
.option reltol=@RELTOL@ rshunt=1e10 klu
*
* The loop bench runs its top and snapshot at the transistor run's trtol of 1,
* which ngspice sets for any deck with XSPICE devices. At the default of 7
* the snapshot's ring ran 717 ppm slower at tt than at 1.
@TRTOL@
@STANDINS@
.include @ROOT@/cir/mmd.spice
.include @ROOT@/cir/lumphase.spice

* -----------------------------------------------------------------------------
* Supply, control voltage and logic levels
* -----------------------------------------------------------------------------
* From rest, start is released at 0.1 ns, so the ring leaves its 10100101
* rest state in Mode-3 straight from the operating point. A snapshot that
* starts from the state of a running ring holds start low from time 0.
VDD    vdd     0  {vdd}
VVC    vctrl   0  @VCTRL@
VLO    lo      0  0
VHI    hi      0  {vdd}
VST    start   0  @START@

XTOP   vdd 0 lo lo lo start lo lo lo @ICP@ @BAND@ @RATIO@
+      lo lo lo lo lo lo lo lo
+      lo lo lo lo lo lo hi
+      clk_ref clk_div sign vhi vlo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl  lumphase
Cl_ref clk_ref 0 2f    $ logic input load
Cl_div clk_div 0 2f    $ logic input load
Cl_sgn sign    0 2f    $ logic input load
Cl_hi  vhi     0 2f    $ logic input load
Cl_lo  vlo     0 2f    $ logic input load

* -----------------------------------------------------------------------------
* Initial state
* -----------------------------------------------------------------------------
* With the ring at rest the mmd input is held high, and its dynamic and
* keeper nodes have no unique operating point. At 125 C gmin and source
* stepping then fail on the whole top, so the mmd is held at a state of its
* own fit through the operating point and released at time 0. A snapshot
* holds the ring, mmd and v2i at the final state of the top run instead.
@INITIAL@

.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ @BEGIN@ @TMAX@
wrdata @OUTPUT@ @VECTORS@
@STATE@
.endc
.end
