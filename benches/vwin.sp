vwin bench: thresholds of the two window comparators on slow vctrl ramps
* =============================================================================
* vwin.sp : window comparator thresholds and supply current
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vddw  vddw  0 {vdd}    $ vwin alone, for its power

* -----------------------------------------------------------------------------
* Reference clock, 50 MHz through the kit clock buffer of the top
* -----------------------------------------------------------------------------
Vref  refs  0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Rref  refs  refr 50
XRB   refr  0 0 vdd vdd clk  sky130_fd_sc_hd__clkbuf_4
Cwc   clk   0 8f   $ wire estimate, clock buffer to dtc and vwin

* -----------------------------------------------------------------------------
* Control voltage, two slow ramps through the filter
* -----------------------------------------------------------------------------
* 0.40 to 0.60 V, then 1.10 to 1.30 V, each over 100 clock cycles (2 mV a
* cycle). The filter is driven through 1 k, so vctrl lags by its RC and is
* read at the node itself. The first 100 ns are skipped because the output
* latches start from an unknown state.
Vvc   vcs   0 pwl(0 0.40 0.2u 0.40 2.2u 0.60 2.4u 1.10 2.6u 1.10 4.6u 1.30)
Rvc   vcs   vctrl 1k
Vpr   prs   0 0
XBPR  prs   0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2
XLPF  vdd 0 vctrl preset 0  lpf

* -----------------------------------------------------------------------------
* Comparators and their logic loads
* -----------------------------------------------------------------------------
XDUT  vddw 0 clk vctrl hi lo  vwin
XLH   hi    0 0 vdd vdd hil  sky130_fd_sc_hd__buf_2
XLL   lo    0 0 vdd vdd lol  sky130_fd_sc_hd__buf_2
Cwh   hi    0 5f   $ wire estimate, vwin to logic
Cwl   lo    0 5f   $ wire estimate, vwin to logic

.save v(vctrl) v(hi) v(lo) v(clk) i(vddw)

.control
set num_threads=1
tran 20p 4.6u 0 100p
let half = @vdd[dc] / 2
meas tran lo_v find v(vctrl) when v(lo)=$&half fall=1 td=0.1u
meas tran hi_v find v(vctrl) when v(hi)=$&half rise=1 td=0.1u
meas tran supply_avg avg i(vddw) from=0.4u to=2u
let power_uw = -1e6 * supply_avg * @vdd[dc]
echo "power_uw = $&power_uw"
.endc

.end
