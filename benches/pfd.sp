pfd bench: pulse width, sign polarity, arbiter offset, gain through zero and trim steps
* =============================================================================
* pfd.sp : phase detector with sign arbiter, into the real pump
* =============================================================================

.param fbdelay = 0

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vddp  vddp  0 {vdd}    $ pfd alone, for its power
Vddc  vddc  0 {vdd}    $ cp alone, for its power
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
* Cycles 0 and 1 settle and 2 to 6 step -20 -5 0 5 20 ps. Cycles 7 to 27
* cover -10 to 10 ps by 1 ps out of order, so that a hysteretic arbiter would
* show as a sign that is not monotonic. Cycles 28 to 31 step +6 -6 -6 +6 ps
* while the trim moves. fbdelay cancels the skew of the two input paths.
Vfb   fbs   0 pwl(
+ 0 0  5000p 0 5050p {vdd}  15000p {vdd} 15050p 0
+ 25000p 0 25050p {vdd}  35000p {vdd} 35050p 0  44980p 0 45030p {vdd}
+ 54980p {vdd} 55030p 0  64995p 0 65045p {vdd}  74995p {vdd} 75045p 0
+ 85000p 0 85050p {vdd}  95000p {vdd} 95050p 0  105005p 0 105055p {vdd}
+ 115005p {vdd} 115055p 0  125020p 0 125070p {vdd}  135020p {vdd} 135070p 0
+ 144990p 0 145040p {vdd}  154990p {vdd} 155040p 0  164998p 0 165048p {vdd}
+ 174998p {vdd} 175048p 0  185006p 0 185056p {vdd}  195006p {vdd} 195056p 0
+ 204993p 0 205043p {vdd}  214993p {vdd} 215043p 0  225001p 0 225051p {vdd}
+ 235001p {vdd} 235051p 0  245009p 0 245059p {vdd}  255009p {vdd} 255059p 0
+ 264996p 0 265046p {vdd}  274996p {vdd} 275046p 0  285004p 0 285054p {vdd}
+ 295004p {vdd} 295054p 0  304991p 0 305041p {vdd}  314991p {vdd} 315041p 0
+ 324999p 0 325049p {vdd}  334999p {vdd} 335049p 0  345007p 0 345057p {vdd}
+ 355007p {vdd} 355057p 0  364994p 0 365044p {vdd}  374994p {vdd} 375044p 0
+ 385002p 0 385052p {vdd}  395002p {vdd} 395052p 0  405010p 0 405060p {vdd}
+ 415010p {vdd} 415060p 0  424997p 0 425047p {vdd}  434997p {vdd} 435047p 0
+ 445005p 0 445055p {vdd}  455005p {vdd} 455055p 0  464992p 0 465042p {vdd}
+ 474992p {vdd} 475042p 0  485000p 0 485050p {vdd}  495000p {vdd} 495050p 0
+ 505008p 0 505058p {vdd}  515008p {vdd} 515058p 0  524995p 0 525045p {vdd}
+ 534995p {vdd} 535045p 0  545003p 0 545053p {vdd}  555003p {vdd} 555053p 0
+ 565006p 0 565056p {vdd}  575006p {vdd} 575056p 0  584994p 0 585044p {vdd}
+ 594994p {vdd} 595044p 0  604994p 0 605044p {vdd}  614994p {vdd} 615044p 0
+ 625006p 0 625056p {vdd}  635006p {vdd} 635056p 0
+ ) td={1n + fbdelay}
Rfb   fbs   fbr 50
XFB1  fbr   0 0 vdd vdd fbc  sky130_fd_sc_hd__clkbuf_2
XFB2  fbc   0 0 vdd vdd fbpin  sky130_fd_sc_hd__buf_2
Cwf   fbpin 0 4f   $ wire estimate, mmd to pfd

* -----------------------------------------------------------------------------
* Detector, pump and filter
* -----------------------------------------------------------------------------
XPFD  vddp 0 refpin fbpin up upb dn dnb sign  trim0 trim1 trim2 trim3 trim4 trim5 trim6  pfd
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

XCP   vddc 0 up upb dn dnb ib_cp icp0 icp1 en out  cp
Vq    out   vctrl 0
XLPF  vdd 0 vctrl preset 0  lpf
Cwv   vctrl 0 10f  $ wire estimate, filter to v2i and vwin
XDS   sign  0 0 vdd vdd signl  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Arbiter trim through kit buffers, mid-code 64 until the trim steps
* -----------------------------------------------------------------------------
* From cycle 28 the code steps 64 to 63, 63 to 64, 64 to 63 and 63 to 64,
* every bit at once, while the arbiter decides that edge with 6 ps of lead.
* The sources step 285 ps after fb's, because the trim pins' drivers load
* their buffers, so the step reaches the trim pins about 0.5 ns after fb.
Vtlo  tlos  0 pwl(0 0  565291p 0 565341p {vdd}  585279p {vdd} 585329p 0
+ 605279p 0 605329p {vdd}  625291p {vdd} 625341p 0) td={1n + fbdelay}
Vthi  this  0 pwl(0 {vdd}  565291p {vdd} 565341p 0  585279p 0 585329p {vdd}
+ 605279p {vdd} 605329p 0  625291p 0 625341p {vdd}) td={1n + fbdelay}
XBT0  tlos  0 0 vdd vdd trim0  sky130_fd_sc_hd__buf_2
XBT1  tlos  0 0 vdd vdd trim1  sky130_fd_sc_hd__buf_2
XBT2  tlos  0 0 vdd vdd trim2  sky130_fd_sc_hd__buf_2
XBT3  tlos  0 0 vdd vdd trim3  sky130_fd_sc_hd__buf_2
XBT4  tlos  0 0 vdd vdd trim4  sky130_fd_sc_hd__buf_2
XBT5  tlos  0 0 vdd vdd trim5  sky130_fd_sc_hd__buf_2
XBT6  this  0 0 vdd vdd trim6  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------
* The PWL corners of this idle source are breakpoints 20 ps apart from 0.2 ns
* before the pins' rising edges to 2.3 ns after them. ngspice restarts at a
* tenth of the gap after each breakpoint, so steps there are 2 to 8 ps. The
* rest of each cycle goes by in steps of up to 200 ps.
*
* The window holds the decision, the pulses, the trim step and the pump's
* recovery at every corner. At ss -40 C up rises 0.7 ns after the pins and dn
* falls 1.4 ns after them. Where the window ended before the pump had
* recovered, its output current rang from step to step, and the net charge
* at zero phase error moved by 0.18 fC at tt.
Vbrk  brk   0 pwl(0 0  5.95n 0  5.97n 0  5.99n 0  6.01n 0  6.03n 0  6.05n 0  6.07n 0
+ 6.09n 0  6.11n 0  6.13n 0  6.15n 0  6.17n 0  6.19n 0  6.21n 0  6.23n 0
+ 6.25n 0  6.27n 0  6.29n 0  6.31n 0  6.33n 0  6.35n 0  6.37n 0  6.39n 0
+ 6.41n 0  6.43n 0  6.45n 0  6.47n 0  6.49n 0  6.51n 0  6.53n 0  6.55n 0
+ 6.57n 0  6.59n 0  6.61n 0  6.63n 0  6.65n 0  6.67n 0  6.69n 0  6.71n 0
+ 6.73n 0  6.75n 0  6.77n 0  6.79n 0  6.81n 0  6.83n 0  6.85n 0  6.87n 0
+ 6.89n 0  6.91n 0  6.93n 0  6.95n 0  6.97n 0  6.99n 0  7.01n 0  7.03n 0
+ 7.05n 0  7.07n 0  7.09n 0  7.11n 0  7.13n 0  7.15n 0  7.17n 0  7.19n 0
+ 7.21n 0  7.23n 0  7.25n 0  7.27n 0  7.29n 0  7.31n 0  7.33n 0  7.35n 0
+ 7.37n 0  7.39n 0  7.41n 0  7.43n 0  7.45n 0  7.47n 0  7.49n 0  7.51n 0
+ 7.53n 0  7.55n 0  7.57n 0  7.59n 0  7.61n 0  7.63n 0  7.65n 0  7.67n 0
+ 7.69n 0  7.71n 0  7.73n 0  7.75n 0  7.77n 0  7.79n 0  7.81n 0  7.83n 0
+ 7.85n 0  7.87n 0  7.89n 0  7.91n 0  7.93n 0  7.95n 0  7.97n 0  7.99n 0
+ 8.01n 0  8.03n 0  8.05n 0  8.07n 0  8.09n 0  8.11n 0  8.13n 0  8.15n 0
+ 8.17n 0  8.19n 0  8.21n 0  8.23n 0  8.25n 0  8.27n 0  8.29n 0  8.31n 0
+ 8.33n 0  8.35n 0  8.37n 0  8.39n 0  8.41n 0  8.43n 0  8.45n 0  20n 0) r=0
Rbrk  brk   0 1k

.option klu

.ic v(vctrl)=0.85 v(xlpf.vz)=0.85

.save v(vdd) i(vddp) i(vddc) v(refpin) v(fbpin) v(up) v(dn) v(sign) i(vq) v(vctrl) v(trim6)

* -----------------------------------------------------------------------------
* Skew calibration, then the measured run
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 30n 0 200p
let half = v(vdd)[0] / 2
meas tran tref when v(refpin)=$&half rise=1
meas tran tfb when v(fbpin)=$&half rise=1
let skew = tref - tfb
let skew_ps = skew * 1e12
echo "input_skew_ps = $&skew_ps"
alterparam fbdelay = $&skew
reset
tran 2p 645n 0 200p
meas tran pfd_supply avg i(vddp) from=40n to=560n
meas tran cp_supply avg i(vddc) from=40n to=560n
let pfd_power_uw = -1e6 * pfd_supply * @vdd[dc]
let cp_power_uw = -1e6 * cp_supply * @vdd[dc]
echo "pfd_power_uw = $&pfd_power_uw"
echo "cp_power_uw = $&cp_power_uw"
wrdata pfd.dat v(refpin) v(fbpin) v(up) v(dn) v(sign) i(vq) v(vctrl) v(trim6)
.endc

.end
