cp bench: up and down current match over the control window, per code
* =============================================================================
* cp.sp : charge pump currents and match against vctrl
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vben  benz  0 0
XBEN  benz  0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
XBIAS vdd 0 en_n ib_v2i ib_dtc ib_cp  bias

* the bias block's other outputs sink into diodes like their own loads
XLV2I ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDTC ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Static pump commands through kit buffers
* -----------------------------------------------------------------------------
Vup   ups   0 {vdd}
Vupb  upbs  0 0
Vdn   dns   0 0
Vdnb  dnbs  0 {vdd}
Vi0   i0s   0 {vdd}
Vi1   i1s   0 0
Ven   ens   0 {vdd}
Vpr   prs   0 0
XBU   ups   0 0 vdd vdd up    sky130_fd_sc_hd__buf_2
XBUB  upbs  0 0 vdd vdd upb   sky130_fd_sc_hd__buf_2
XBD   dns   0 0 vdd vdd dn    sky130_fd_sc_hd__buf_2
XBDB  dnbs  0 0 vdd vdd dnb   sky130_fd_sc_hd__buf_2
XBI0  i0s   0 0 vdd vdd icp0  sky130_fd_sc_hd__buf_2
XBI1  i1s   0 0 vdd vdd icp1  sky130_fd_sc_hd__buf_2
XBEC  ens   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
XBPR  prs   0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Pump into the filter, output held by the sweep source
* -----------------------------------------------------------------------------
XCP   vdd 0 up upb dn dnb ib_cp icp0 icp1 en out  cp
Vout  out   0 0.85
XLPF  vdd 0 out preset 0  lpf

* -----------------------------------------------------------------------------
* Sweeps
* -----------------------------------------------------------------------------
* Each code is swept twice from 0.45 to 1.25 V: up alone gives Iup, and up
* with dn gives Iup - Idn directly. With up alone the buffer cannot hold vbuf
* against the whole sink current, which moves neither Iup nor the match
* servo, because the servo reads out itself. Point 8 of each sweep is 0.85 V.
.control
set num_threads=1
let hi = @vdd[dc]

* code 00, 01, 10, 11 as icp1 icp0

alter Vi1 dc = 0
alter Vi0 dc = 0
alter Vdn dc = 0
alter Vdnb dc = $&hi
dc Vout 0.45 1.25 0.05
let iup = i(vout)
alter Vdn dc = $&hi
alter Vdnb dc = 0
dc Vout 0.45 1.25 0.05
let inet = i(vout)
let idn = dc1.iup - inet
let mis = 200 * inet / (dc1.iup + idn)
let mis_worst = vecmax(abs(mis))
let icp = 0.5e6 * (dc1.iup[8] + idn[8])
echo "icp_ua_code0 = $&icp"
echo "mismatch_pct_code0 = $&mis_worst"

alter Vi1 dc = 0
alter Vi0 dc = $&hi
alter Vdn dc = 0
alter Vdnb dc = $&hi
dc Vout 0.45 1.25 0.05
let iup = i(vout)
alter Vdn dc = $&hi
alter Vdnb dc = 0
dc Vout 0.45 1.25 0.05
let inet = i(vout)
let idn = dc3.iup - inet
let mis = 200 * inet / (dc3.iup + idn)
let mis_worst = vecmax(abs(mis))
let icp = 0.5e6 * (dc3.iup[8] + idn[8])
echo "icp_ua_code1 = $&icp"
echo "mismatch_pct_code1 = $&mis_worst"
echo "icp_ua = $&icp"
echo "mismatch_pct = $&mis_worst"

alter Vi1 dc = $&hi
alter Vi0 dc = 0
alter Vdn dc = 0
alter Vdnb dc = $&hi
dc Vout 0.45 1.25 0.05
let iup = i(vout)
alter Vdn dc = $&hi
alter Vdnb dc = 0
dc Vout 0.45 1.25 0.05
let inet = i(vout)
let idn = dc5.iup - inet
let mis = 200 * inet / (dc5.iup + idn)
let mis_worst = vecmax(abs(mis))
let icp = 0.5e6 * (dc5.iup[8] + idn[8])
echo "icp_ua_code2 = $&icp"
echo "mismatch_pct_code2 = $&mis_worst"

alter Vi1 dc = $&hi
alter Vi0 dc = $&hi
alter Vdn dc = 0
alter Vdnb dc = $&hi
dc Vout 0.45 1.25 0.05
let iup = i(vout)
alter Vdn dc = $&hi
alter Vdnb dc = 0
dc Vout 0.45 1.25 0.05
let inet = i(vout)
let idn = dc7.iup - inet
let mis = 200 * inet / (dc7.iup + idn)
let mis_worst = vecmax(abs(mis))
let icp = 0.5e6 * (dc7.iup[8] + idn[8])
echo "icp_ua_code3 = $&icp"
echo "mismatch_pct_code3 = $&mis_worst"

* idle at code 1: the buffer holds vbuf at out
alter Vi1 dc = 0
alter Vi0 dc = $&hi
alter Vdn dc = 0
alter Vdnb dc = $&hi
alter Vup dc = 0
alter Vupb dc = $&hi
dc Vout 0.45 1.25 0.05
let gap = 1e3 * (v(xcp.vbuf) - v(out))
let vbuf_offset = vecmax(abs(gap))
echo "vbuf_offset_mv = $&vbuf_offset"

* pump off, up and dn commanded on
alter Ven dc = 0
alter Vi1 dc = 0
alter Vi0 dc = $&hi
alter Vup dc = $&hi
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $&hi
op
let off_up = 1e9 * i(vout)
echo "off_up_na = $&off_up"
alter Vup dc = 0
alter Vupb dc = $&hi
alter Vdn dc = $&hi
alter Vdnb dc = 0
op
let off_dn = -1e9 * i(vout)
echo "off_dn_na = $&off_dn"
.endc

.end
