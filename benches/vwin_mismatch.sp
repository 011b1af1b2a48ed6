vwin mismatch bench: thresholds of the two window comparators on 4 mV steps
* =============================================================================
* vwin_mismatch.sp : window comparator thresholds, short ramps for mismatch
* =============================================================================

* -----------------------------------------------------------------------------
* Simulator options
* -----------------------------------------------------------------------------
.option klu

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}

* -----------------------------------------------------------------------------
* Reference clock, 50 MHz through the kit clock buffer of the top
* -----------------------------------------------------------------------------
Vref  refs  0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Rref  refs  refr 50
XRB   refr  0 0 vdd vdd clk  sky130_fd_sc_hd__clkbuf_4
Cwc   clk   0 8f   $ wire estimate, clock buffer to dtc and vwin

* -----------------------------------------------------------------------------
* Control voltage, two ramps through the filter
* -----------------------------------------------------------------------------
* 0.40 to 0.60 V, then 1.10 to 1.30 V, each over 50 clock cycles (4 mV a
* cycle), twice the rate of the vwin bench. The filter is driven through 1 k,
* so vctrl lags by its RC and is read at the node itself. The first 100 ns
* are skipped because the output latches start from an unknown state.
Vvc   vcs   0 pwl(0 0.40 0.2u 0.40 1.2u 0.60 1.25u 1.10 1.4u 1.10 2.4u 1.30)
Rvc   vcs   vctrl 1k
Vpr   prs   0 0
XBPR  prs   0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2
XLPF  vdd 0 vctrl preset 0  lpf

* -----------------------------------------------------------------------------
* Comparators and their logic loads
* -----------------------------------------------------------------------------
XDUT  vdd 0 clk vctrl hi lo  vwin
XLH   hi    0 0 vdd vdd hil  sky130_fd_sc_hd__buf_2
XLL   lo    0 0 vdd vdd lol  sky130_fd_sc_hd__buf_2
Cwh   hi    0 5f   $ wire estimate, vwin to logic
Cwl   lo    0 5f   $ wire estimate, vwin to logic

.save v(vctrl) v(hi) v(lo)

* A trip outside its own ramp would be read on the 0.6 to 1.1 V step, so it
* gives no figure at all and the row cannot pass on it. The margins are taken
* outward from the ladder taps at which the tuning bench reads every band.
*
* A sample whose trip lies within a fraction of a mV of a ramp step can trip
* a cycle early or late with the step limit. At 200 ps such samples trip on
* the cycle of a 25 ps run, which the earlier 100 ps limit did not always do.
.control
set num_threads=1
tran 20p 2.4u 0 200p
let half = @vdd[dc] / 2
meas tran lo_t when v(lo)=$&half fall=1 td=0.1u
meas tran hi_t when v(hi)=$&half rise=1 td=0.1u
let tap_lo = @vdd[dc] * 5 / 18
let tap_hi = @vdd[dc] * 12 / 18
if lo_t > 0.2e-6 & lo_t < 1.2e-6
  meas tran lo_v find v(vctrl) at=$&lo_t
  let lo_margin_mv = (tap_lo - lo_v) * 1000
  print lo_margin_mv
end
if hi_t > 1.4e-6 & hi_t < 2.4e-6
  meas tran hi_v find v(vctrl) at=$&hi_t
  let hi_margin_mv = (hi_v - tap_hi) * 1000
  print hi_margin_mv
end
.endc

.end
