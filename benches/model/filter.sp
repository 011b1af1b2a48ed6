lumphase model bench, loop filter
* =============================================================================
* filter.sp : loop filter impedance at the corner's passives, and the preset
* ladder's two taps
* =============================================================================
.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Filter with preset low, driven by a unit AC current at vctrl; then vctrl
* with preset high, first with preset_hi low and then high
* -----------------------------------------------------------------------------
* Rdc holds vctrl's DC level through the AC run. Against the taps' 22 k it
* moves a tap by under 0.1 uV.
Vdd   vdd   0 {vdd}
Vpr   prs   0 0
Vph   phs   0 0
XBPR  prs   0 0 vdd vdd preset     sky130_fd_sc_hd__buf_2
XBPH  phs   0 0 vdd vdd preset_hi  sky130_fd_sc_hd__buf_2
XLPF  vdd 0 vctrl preset preset_hi  lpf
Rdc   vctrl vset 1G
Vset  vset  0 0.85
Iac   0     vctrl dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 1 @FREQUENCY@ @FREQUENCY@
let vr = real(v(vctrl))
let vi = imag(v(vctrl))
let zr = real(v(xlpf.vz))
let zi = imag(v(xlpf.vz))
echo "filter_v = $&vr $&vi"
echo "filter_vz = $&zr $&zi"
alter vpr dc = @VDD@
op
let lower = v(vctrl)
echo "ladder_lower = $&lower"
alter vph dc = @VDD@
op
let upper = v(vctrl)
echo "ladder_upper = $&upper"
.endc
.end
