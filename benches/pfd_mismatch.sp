pfd mismatch bench: sign polarity and arbiter offset from a 2 ps sweep
* =============================================================================
* pfd_mismatch.sp : phase detector and pump, short sweep for mismatch samples
* =============================================================================

.param fbdelay = 0

* -----------------------------------------------------------------------------
* Simulator options
* -----------------------------------------------------------------------------
* KLU gives the same figures as the pfd bench's solver here, about a fifth
* faster, which matters over 20 samples at five corners.
.option klu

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
* Reference, through a clock buffer and an inverter standing in for the DTC
* -----------------------------------------------------------------------------
Vref  refs  0 pulse({vdd} 0 6n 50p 50p 9.95n 20n)
Rref  refs  refr 50
XRB   refr  0 0 vdd vdd refc  sky130_fd_sc_hd__clkbuf_2
XRI   refc  0 0 vdd vdd refpin  sky130_fd_sc_hd__inv_2
Cwr   refpin 0 3f   $ wire estimate, dtc to pfd

* -----------------------------------------------------------------------------
* Divider edge, one phase step a cycle
* -----------------------------------------------------------------------------
* Cycles 0 and 1 settle at zero. Cycles 2 to 14 cover -12 to 12 ps by 2 ps
* out of order (-12 -2 8 -8 2 12 -4 6 -10 0 10 -6 4), wide enough for the
* random offsets and still ordered so that hysteresis would show.
Vfb   fbs   0 pwl(
+ 0 0  5000p 0 5050p {vdd}  15000p {vdd} 15050p 0  25000p 0 25050p {vdd}  35000p {vdd} 35050p 0
+ 44988p 0 45038p {vdd}  54988p {vdd} 55038p 0  64998p 0 65048p {vdd}  74998p {vdd} 75048p 0
+ 85008p 0 85058p {vdd}  95008p {vdd} 95058p 0  104992p 0 105042p {vdd}  114992p {vdd} 115042p 0
+ 125002p 0 125052p {vdd}  135002p {vdd} 135052p 0  145012p 0 145062p {vdd}  155012p {vdd} 155062p 0
+ 164996p 0 165046p {vdd}  174996p {vdd} 175046p 0  185006p 0 185056p {vdd}  195006p {vdd} 195056p 0
+ 204990p 0 205040p {vdd}  214990p {vdd} 215040p 0  225000p 0 225050p {vdd}  235000p {vdd} 235050p 0
+ 245010p 0 245060p {vdd}  255010p {vdd} 255060p 0  264994p 0 265044p {vdd}  274994p {vdd} 275044p 0
+ 285004p 0 285054p {vdd}  295004p {vdd} 295054p 0
+ ) td={1n + fbdelay}
Rfb   fbs   fbr 50
XFB1  fbr   0 0 vdd vdd fbc  sky130_fd_sc_hd__clkbuf_2
XFB2  fbc   0 0 vdd vdd fbpin  sky130_fd_sc_hd__buf_2
Cwf   fbpin 0 4f   $ wire estimate, mmd to pfd

* -----------------------------------------------------------------------------
* Detector, pump and filter
* -----------------------------------------------------------------------------
XPFD  vdd 0 refpin fbpin up upb dn dnb sign  pfd
Cwu   up    0 2f   $ wire estimate, pfd to cp
Cwd   dn    0 2f   $ wire estimate, pfd to cp

Vi0   i0s   0 {vdd}
Vi1   i1s   0 0
Ven   ens   0 {vdd}
Vpr   prs   0 0
XBI0  i0s   0 0 vdd vdd icp0  sky130_fd_sc_hd__buf_2
XBI1  i1s   0 0 vdd vdd icp1  sky130_fd_sc_hd__buf_2
XBEC  ens   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
XBPR  prs   0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2

XCP   vdd 0 up upb dn dnb ib_cp icp0 icp1 en out  cp
Vq    out   vctrl 0
XLPF  vdd 0 vctrl preset  lpf
Cwv   vctrl 0 10f  $ wire estimate, filter to v2i and vwin
XDS   sign  0 0 vdd vdd signl  sky130_fd_sc_hd__buf_2

.ic v(vctrl)=0.85 v(xlpf.vz)=0.85

.save v(vdd) v(refpin) v(fbpin) v(up) v(dn) v(sign) i(vq) v(vctrl)

* -----------------------------------------------------------------------------
* Skew calibration, then the measured run
* -----------------------------------------------------------------------------
* The calibration cancels the bench's own input paths, sample by sample, so
* the mismatch of the bench's buffers does not enter the offset.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 30n 0 10p
let half = v(vdd)[0] / 2
meas tran tref when v(refpin)=$&half rise=1
meas tran tfb when v(fbpin)=$&half rise=1
let skew = tref - tfb
let skew_ps = skew * 1e12
echo "input_skew_ps = $&skew_ps"
alterparam fbdelay = $&skew
reset
tran 2p 305n 0 10p
wrdata pfd.dat v(refpin) v(fbpin) v(up) v(dn) v(sign) i(vq) v(vctrl)
.endc

.end
