lumphase loop bench, settling run
* =============================================================================
* settle.sp : settling run from the fitted band and lock point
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
.include @RING_MODEL@

* -----------------------------------------------------------------------------
* Supply and logic levels
* -----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VLO    lo      0  0
VRST   rst     0  pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1n 0 1.05n {vdd})
VPRE   preset  0  0

* The pump is on from the operating point, so its bias and idle-branch nodes
* start settled at the held vctrl.
VCPE   cp_en   0  {vdd}

* -----------------------------------------------------------------------------
* Reference at the top's port
* -----------------------------------------------------------------------------
* The DTC is behavioural here, so the port's edges are only read back.
VREF   ref_src 0  pwl(@REF_PWL@)
RREF   ref_src ref 50

* -----------------------------------------------------------------------------
* Logic to analog
* -----------------------------------------------------------------------------
XBEN   lo       0 0 vdd vdd en_n_a    sky130_fd_sc_hd__buf_2
XBFA   lo       0 0 vdd vdd fast_a    sky130_fd_sc_hd__buf_2
XBPR   preset   0 0 vdd vdd preset_a  sky130_fd_sc_hd__buf_2
XBCE   cp_en    0 0 vdd vdd cp_en_a   sky130_fd_sc_hd__buf_2
XBI0   @ICP0@   0 0 vdd vdd icp_a0    sky130_fd_sc_hd__buf_2
XBI1   @ICP1@   0 0 vdd vdd icp_a1    sky130_fd_sc_hd__buf_2

ACODE  [code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 code_d6 code_d7]
+      [code0 code1 code2 code3 code4 code5 code6 code7]  logic_out

* -----------------------------------------------------------------------------
* Transistor blocks
* -----------------------------------------------------------------------------
XBIAS  vdd 0 en_n_a ib_v2i ib_dtc ib_cp  bias
XMDD   ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
XPFD   vdd 0 ref_dly fb up upb dn dnb sign_a  trim0 trim1 trim2 trim3 trim4 trim5 trim6  pfd
* arbiter trim held at mid-code 64, through kit buffers as from the logic
VTRH   trim_hi  0  {vdd}
XBT0   lo       0 0 vdd vdd trim0     sky130_fd_sc_hd__buf_2
XBT1   lo       0 0 vdd vdd trim1     sky130_fd_sc_hd__buf_2
XBT2   lo       0 0 vdd vdd trim2     sky130_fd_sc_hd__buf_2
XBT3   lo       0 0 vdd vdd trim3     sky130_fd_sc_hd__buf_2
XBT4   lo       0 0 vdd vdd trim4     sky130_fd_sc_hd__buf_2
XBT5   lo       0 0 vdd vdd trim5     sky130_fd_sc_hd__buf_2
XBT6   trim_hi  0 0 vdd vdd trim6     sky130_fd_sc_hd__buf_2
XBSG   sign_a   0 0 vdd vdd sign      sky130_fd_sc_hd__buf_2
XCP    vdd 0 up upb dn dnb ib_cp icp_a0 icp_a1 cp_en_a vctrl  cp
XLPF   vdd 0 vctrl preset_a 0  lpf
XV2I   vdd 0 ib_v2i vctrl fast_a vbp vbn  v2i
Cw_dly ref_dly  0 3f    $ wire estimate, dtc to pfd
Cw_up  up       0 2f    $ wire estimate, pfd to cp
Cw_dn  dn       0 2f    $ wire estimate, pfd to cp
Cw_vc  vctrl    0 10f   $ wire estimate, filter to v2i and vwin

* -----------------------------------------------------------------------------
* Behavioural ring, divider and DTC, and the modulator
* -----------------------------------------------------------------------------
* The DTC model places each output edge the fitted delay of its code after
* the reference edge, so that ref_dly crosses half the supply there.
* Reset is pulsed after time 0, because a reset that starts low gives Icarus
* no edge and leaves the state unknown.
XVCO   vctrl vco_d  ring_model
ARST   [rst] [rst_d]  logic_in
ALOG   [vco_d rst_d]
+      [fb_d ratio_d4 ratio_d3 ratio_d2 ratio_d1 ratio_d0
+       code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0 ref_dly_d]  logic_cosim
.model logic_cosim d_cosim simulation="ivlng" delay=1p
+ sim_args=["settle_logic.vvp" "+nint=@NINT@" "+frac_num=@FRAC_NUM@" "+frac_den=@FRAC_DEN@" "+dtc_gain=@GAIN_WORD@"]
AFB    [fb_d] [fb_src]  logic_out
ADLY   [ref_dly_d] [ref_dly]  logic_out
XBFB   fb_src   0 0 vdd vdd fb        sky130_fd_sc_hd__buf_2
XBDV   fb       0 0 vdd vdd clk_div   sky130_fd_sc_hd__buf_2
Cw_fb  fb       0 4f    $ wire estimate, mmd to pfd and buffer

.model logic_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12

* -----------------------------------------------------------------------------
* Start at the fitted lock point
* -----------------------------------------------------------------------------
* vctrl and the filter's inner node are held through the operating point
* and released at time 0. The PFD flip-flops take an arbitrary state at the
* operating point, so their reset line is held low through it and both
* start cleared.
@INITIAL@
.ic v(xpfd.rstb)=0

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save ref ref_dly fb up dn vctrl xlpf.vz code0 code1 code2 code3 code4 code5 code6 code7
tran @STEP@ @STOP@ 0 @TMAX@
wrdata settle.txt ref ref_dly fb up dn vctrl xlpf.vz code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
