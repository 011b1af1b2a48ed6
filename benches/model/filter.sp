lumphase model bench, loop filter
* =============================================================================
* filter.sp : loop filter impedance at the corner's passives
* =============================================================================
.include @HEADER@
.include @NETLIST@

* -----------------------------------------------------------------------------
* Filter with preset low, driven by a unit AC current at vctrl
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vpr   prs   0 0
XBPR  prs   0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2
XLPF  vdd 0 vctrl preset  lpf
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
.endc
.end
