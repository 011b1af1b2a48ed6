lumphase loop bench, transistor run
* =============================================================================
* xtor.sp : whole analog top in closed loop with the RTL modulator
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
@STANDINS@
.include @ROOT@/cir/mmd.spice
.include @ROOT@/cir/lumphase.spice

* -----------------------------------------------------------------------------
* Supply and logic levels
* -----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VLO    lo      0  0
VHI    hi      0  {vdd}
VRST   rst     0  pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1n 0 1.05n {vdd})
VST    start   0  @START@

* The pump is on from the operating point, so its bias and idle-branch nodes
* start settled at the carried-over vctrl and no enable transient falls in
* the judged cycles.
VCPE   cp_en   0  {vdd}

* -----------------------------------------------------------------------------
* Reference, 50 ohm source into the top's clock buffer
* -----------------------------------------------------------------------------
VREF   ref_src 0  pwl(@REF_PWL@)
RREF   ref_src ref 50

* -----------------------------------------------------------------------------
* Modulator in Icarus
* -----------------------------------------------------------------------------
* Reset is pulsed after time 0, because a reset that starts low gives Icarus
* no edge and leaves the state unknown.
ARST   [rst] [rst_d]  logic_in
ACLK   [clk_div] [clk_div_d]  logic_in
AMOD   [clk_div_d rst_d]
+      [ratio_d4 ratio_d3 ratio_d2 ratio_d1 ratio_d0
+       code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0]  modulator_cosim
.model modulator_cosim d_cosim simulation="ivlng" delay=1p
+ sim_args=["modulator.vvp" "+nint=@NINT@" "+frac_num=@FRAC_NUM@" "+frac_den=@FRAC_DEN@" "+dtc_gain=@GAIN_WORD@"]
AOUT   [ratio_d0 ratio_d1 ratio_d2 ratio_d3 ratio_d4
+       code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6 code_d7]
+      [ratio0 ratio1 ratio2 ratio3 ratio4
+       code0 code1 code2 code3 code4 code5 code6 code7]  logic_out
.model logic_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50e-12 t_fall=50e-12

* -----------------------------------------------------------------------------
* Analog top
* -----------------------------------------------------------------------------
XTOP   vdd 0 ref lo lo start lo lo cp_en @ICP@ @BAND@
+      ratio0 ratio1 ratio2 ratio3 ratio4
+      code0 code1 code2 code3 code4 code5 code6 code7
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

* The PFD flip-flops take an arbitrary state at the operating point, where fb
* is high. Their reset line is held low through the operating point, so both
* start cleared, and it is released at time 0.
.ic v(xtop.xpfd.rstb)=0

.control
set wr_singlescale
set wr_vecnames
save @VECTORS@
tran @STEP@ @STOP@ 0 @TMAX@
rusage all
wrdata @OUTPUT@ @VECTORS@
.endc
.end
