ring : fastest band at the top of the control-voltage window
* =============================================================================
* ring.sp : ring on band 0 at the high window threshold, with its top loads
* =============================================================================
.include cir/bias.spice
.include cir/v2i.spice
.include cir/outbuf.spice
.include cir/div23.spice
.include cir/mmd.spice
.param vdd=1.8

* The high window comparator trips at the 12-of-18 ladder tap of vdd. The
* vwin bench measured it within 1 mV of that tap at every corner (1.140,
* 1.201 and 1.260 V at 1.71, 1.80 and 1.89 V), so vctrl is held there.
.param vtop={vdd*12/18}

* Frequency to 0.1 % needs no tighter reltol than ngspice's default.
.option reltol=1e-3 method=gear rshunt=1e10

* -----------------------------------------------------------------------------
* Supply, bias and control voltage
* -----------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
Ven    en_src   0  0
Xen    en_src   0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
XBIAS  vdd 0 en_n ib_v2i ib_dtc ib_cp  bias
Cw_ib  ib_v2i   0  20f   $ wire estimate, bias to v2i
XLD    ib_dtc ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
XLC    ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cp input diode

* filter resistor as the source impedance of vctrl
Vctl   vc_src   0  {vtop}
Rctl   vc_src   vctrl 8.8k
Cw_vc  vctrl    0  10f   $ wire estimate, filter to v2i and vwin

Vfast  fast_src 0  0
Xfast  fast_src 0 0 vdd vdd fast  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Band 0, start and ratio 16 through kit cells
* -----------------------------------------------------------------------------
Vband  band_src 0  0
XB0    band_src 0 0 vdd vdd bank0    sky130_fd_sc_hd__buf_2
XB1    band_src 0 0 vdd vdd bank1    sky130_fd_sc_hd__buf_2
XB2    band_src 0 0 vdd vdd bank2    sky130_fd_sc_hd__buf_2
XB3    band_src 0 0 vdd vdd bank3    sky130_fd_sc_hd__buf_2
XI0    band_src 0 0 vdd vdd bank_n0  sky130_fd_sc_hd__inv_2
XI1    band_src 0 0 vdd vdd bank_n1  sky130_fd_sc_hd__inv_2
XI2    band_src 0 0 vdd vdd bank_n2  sky130_fd_sc_hd__inv_2
XI3    band_src 0 0 vdd vdd bank_n3  sky130_fd_sc_hd__inv_2

* Start is low through the operating point, where the ring rests latched at
* 10101010, and is pulsed in the transient. With start high the operating
* point falls back to a transient one and leaves the floor filter unsettled.
Vst    st_src   0  pwl(0 0 0.05n 0 0.1n {vdd} 1.5n {vdd} 1.55n 0)
Xst    st_src   0 0 vdd vdd start    sky130_fd_sc_hd__buf_2

Vhi    hi_src   0  {vdd}
Vlo    lo_src   0  0
XRH    hi_src   0 0 vdd vdd ratio_hi sky130_fd_sc_hd__buf_2
XRL    lo_src   0 0 vdd vdd ratio_lo sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
XV2I   vdd 0 ib_v2i vctrl fast vbp vbn  v2i
XRING  vdd 0 vbp vbn start bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3
+      n0 n1 n2 n3 n4 n5 n6 n7 clk  ring

* -----------------------------------------------------------------------------
* Divider on the clock tap
* -----------------------------------------------------------------------------
Cw_clk clk      0  4f    $ wire estimate, ring tap to mmd
XMMD   vdd 0 clk ratio_lo ratio_lo ratio_lo ratio_lo ratio_hi fb  mmd
Cw_fb  fb       0  4f    $ wire estimate, mmd to pfd and buffer
XBDV   fb       0 0 vdd vdd clk_div  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Output buffers and phase muxes
* -----------------------------------------------------------------------------
XOB0   vdd 0 n0 ph0  outbuf
XOB1   vdd 0 n5 ph1  outbuf
XOB2   vdd 0 n2 ph2  outbuf
XOB3   vdd 0 n7 ph3  outbuf
XOB4   vdd 0 n4 ph4  outbuf
XOB5   vdd 0 n1 ph5  outbuf
XOB6   vdd 0 n6 ph6  outbuf
XOB7   vdd 0 n3 ph7  outbuf
Cw_p0  ph0      0  6f    $ wire estimate, buffer to phase mux
Cw_p1  ph1      0  6f    $ wire estimate, buffer to phase mux
Cw_p2  ph2      0  6f    $ wire estimate, buffer to phase mux
Cw_p3  ph3      0  6f    $ wire estimate, buffer to phase mux
Cw_p4  ph4      0  6f    $ wire estimate, buffer to phase mux
Cw_p5  ph5      0  6f    $ wire estimate, buffer to phase mux
Cw_p6  ph6      0  6f    $ wire estimate, buffer to phase mux
Cw_p7  ph7      0  6f    $ wire estimate, buffer to phase mux
XMXA   ph0 ph1 ph2 ph3 0 0 0 0 vdd vdd mux_a  sky130_fd_sc_hd__mux4_1
XMXB   ph4 ph5 ph6 ph7 0 0 0 0 vdd vdd mux_b  sky130_fd_sc_hd__mux4_1
Cw_ma  mux_a    0  2f    $ wire estimate, mux output stub
Cw_mb  mux_b    0  2f    $ wire estimate, mux output stub

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.save v(vdd) v(n0) v(n5) v(vctrl)

* The starving biases settle with a time constant of a few ns after start
* falls, so the first 22 ns are skipped. The period is read on a first
* stretch of three cycles of n0, lengthened 2 ns at a time until it holds
* them, and the run then ends one period after the 13th rising edge.
* Frequency is taken over 12 cycles of n0, and n5 must lag n0 by 45 degrees
* in Mode-3. A ring with no cycles in 42 ns after the skip prints no figure.
.control
let t_skip = 22n
let t_next = t_skip + 2n
stop when time > $&t_next
tran 20p 1u

* first stretch
let vh = v(vdd)[0]/2
let stretches = 0
let period = 0
while period eq 0
  let t_a = -1
  let t_d = -1
  meas tran t_a when v(n0)=$&vh rise=1 td=$&t_skip
  meas tran t_d when v(n0)=$&vh rise=4 td=$&t_skip
  let stretches = stretches + 1
  if t_d gt 0
    let period = (t_d - t_a)/3
  else
    if stretches ge 21
      echo "ring: n0 has fewer than four rising edges in 42 ns after the first 22 ns"
      let period = -1
    else
      let t_next = t_next + 2n
      delete all
      stop when time > $&t_next
      resume
    end
  end
end

* read window of 12 cycles
if period gt 0
  let t_next = t_a + 13*period
  delete all
  stop when time > $&t_next
  resume
  meas tran t_first when v(n0)=$&vh rise=1 td=$&t_skip
  meas tran t_last  when v(n0)=$&vh rise=13 td=$&t_skip
  meas tran t_n5    when v(n5)=$&vh rise=1 td=$&t_skip
  let period = (t_last - t_first)/12
  let f_high_mhz = 1e-6/period
  let lag = (t_n5 - t_first)/period
  let n5_lag_deg = 360*(lag - floor(lag))
  meas tran vctrl_v avg v(vctrl) from=$&t_skip to=$&t_last
  echo "f_high_mhz = $&f_high_mhz"
  echo "n5_lag_deg = $&n5_lag_deg"
  echo "first_stretches = $&stretches"
end
.endc
.end
