startup : ring oscillation mode from equal voltages on nodes i and i-4
* =============================================================================
* startup.sp : ring start-up mode from symmetric initial states
* =============================================================================
.param vdd=1.8

* The mode is judged to 20 degrees, so ngspice's default reltol of 1e-3 is
* enough here. It shortens each of the 20 mismatch runs by about a fifth.
.option reltol=1e-3

* -----------------------------------------------------------------------------
* Case parameters, stepped by the control loop
* -----------------------------------------------------------------------------
* state 0: all nodes at mid-rail, 1: 11001100, 2: 10101010 (n0 first)
* current 0: vctrl 0.5 V on band 15, 1: vctrl 1.2 V on band 0
.param state=0 current=0 release=1
.param ic0={state==0 ? 0.5 : 1}
.param ic1={state==0 ? 0.5 : (state==1 ? 1 : 0)}
.param ic2={state==0 ? 0.5 : (state==1 ? 0 : 1)}
.param ic3={state==0 ? 0.5 : 0}
.param ic4={state==0 ? 0.5 : 1}
.param ic5={state==0 ? 0.5 : (state==1 ? 1 : 0)}
.param ic6={state==0 ? 0.5 : (state==1 ? 0 : 1)}
.param ic7={state==0 ? 0.5 : 0}

* -----------------------------------------------------------------------------
* Supply, bias and control voltage
* -----------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Ven    en_src  0  0
Xen    en_src  0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
XBIAS  vdd 0 en_n ib_v2i ib_dtc ib_cp  bias
Cw_ib  ib_v2i  0  20f   $ wire estimate, bias to v2i
XLD    ib_dtc  ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
XLC    ib_cp   ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cp input diode

* filter resistor as the source impedance of vctrl
Vctl   vc_src  0  {0.5 + 0.7*current}
Rctl   vc_src  vctrl 8.8k

Vfast  fast_src 0 0
Xfast  fast_src 0 0 vdd vdd fast  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Band code and start through kit buffers
* -----------------------------------------------------------------------------
Vband  band_src 0 {vdd*(1-current)}
XB0    band_src 0 0 vdd vdd bank0   sky130_fd_sc_hd__buf_2
XB1    band_src 0 0 vdd vdd bank1   sky130_fd_sc_hd__buf_2
XB2    band_src 0 0 vdd vdd bank2   sky130_fd_sc_hd__buf_2
XB3    band_src 0 0 vdd vdd bank3   sky130_fd_sc_hd__buf_2
XI0    band_src 0 0 vdd vdd bank_n0 sky130_fd_sc_hd__inv_2
XI1    band_src 0 0 vdd vdd bank_n1 sky130_fd_sc_hd__inv_2
XI2    band_src 0 0 vdd vdd bank_n2 sky130_fd_sc_hd__inv_2
XI3    band_src 0 0 vdd vdd bank_n3 sky130_fd_sc_hd__inv_2

* start rises after the operating point and falls at 2 ns when release = 1.
* With start high through the operating point the cut virtual rails of n0 and
* n4 float, and ngspice falls back to a transient operating point.
Vst    st_src  0  pwl(0 0 0.05n 0 0.1n {vdd*release} 2n {vdd*release} 2.05n 0)
Xst    st_src  0 0 vdd vdd start  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Oscillator and loads
* -----------------------------------------------------------------------------
XV2I   vdd 0 ib_v2i vctrl fast vbp vbn  v2i
XRING  vdd 0 vbp vbn start bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3
+      n0 n1 n2 n3 n4 n5 n6 n7 clk  ring

* a kit inverter stands in for the mmd input
Xmmd   clk 0 0 vdd vdd clk_n  sky130_fd_sc_hd__inv_2
Cw_clk clk     0  4f    $ wire estimate, ring tap to mmd

XOB0   vdd 0 n0 ph0  outbuf
XOB1   vdd 0 n5 ph1  outbuf
XOB2   vdd 0 n2 ph2  outbuf
XOB3   vdd 0 n7 ph3  outbuf
XOB4   vdd 0 n4 ph4  outbuf
XOB5   vdd 0 n1 ph5  outbuf
XOB6   vdd 0 n6 ph6  outbuf
XOB7   vdd 0 n3 ph7  outbuf
Cw_p0  ph0     0  6f    $ wire estimate, buffer to phase mux
Cw_p1  ph1     0  6f    $ wire estimate, buffer to phase mux
Cw_p2  ph2     0  6f    $ wire estimate, buffer to phase mux
Cw_p3  ph3     0  6f    $ wire estimate, buffer to phase mux
Cw_p4  ph4     0  6f    $ wire estimate, buffer to phase mux
Cw_p5  ph5     0  6f    $ wire estimate, buffer to phase mux
Cw_p6  ph6     0  6f    $ wire estimate, buffer to phase mux
Cw_p7  ph7     0  6f    $ wire estimate, buffer to phase mux
XMXA   ph0 ph1 ph2 ph3 0 0 0 0 vdd vdd mux_a  sky130_fd_sc_hd__mux4_1
XMXB   ph4 ph5 ph6 ph7 0 0 0 0 vdd vdd mux_b  sky130_fd_sc_hd__mux4_1

* -----------------------------------------------------------------------------
* Initial state and run
* -----------------------------------------------------------------------------
.ic v(n0)={ic0*vdd} v(n1)={ic1*vdd} v(n2)={ic2*vdd} v(n3)={ic3*vdd}
+   v(n4)={ic4*vdd} v(n5)={ic5*vdd} v(n6)={ic6*vdd} v(n7)={ic7*vdd}

* Two periods of n0 must follow the 28 ns settling time. The slowest band at
* ss 125 C runs near 250 MHz in the worst mismatch sample, so 40 ns.
.tran 20p 40n

.control
* At ss -40 C the ring needs about 25 ns after start falls to settle into
* clean Mode-3 steps, so each case is judged from the rising edges of every
* node after 28 ns. The
* mode is the mean phase advance from node i-1 to node i in steps of 45
* degrees, and 0 where a node does not toggle or the steps disagree. Without
* start only 10101010 at the highest current is run, and it gates nothing.
foreach release 1 0
  foreach current 0 1
    foreach state 0 1 2
      let wanted = ($release eq 1) + ($state eq 2)*($current eq 1)
      if wanted gt 0
        alterparam release=$release
        alterparam current=$current
        alterparam state=$state
        reset
        run
        let vh = v(vdd)[0]/2

        * node edges
        let t_n0 = -1
        let t_n1 = -1
        let t_n2 = -1
        let t_n3 = -1
        let t_n4 = -1
        let t_n5 = -1
        let t_n6 = -1
        let t_n7 = -1
        let t_n0b = -1
        meas tran t_n0  when v(n0)=$&vh rise=1 td=28n
        meas tran t_n0b when v(n0)=$&vh rise=2 td=28n
        meas tran t_n1  when v(n1)=$&vh rise=1 td=28n
        meas tran t_n2  when v(n2)=$&vh rise=1 td=28n
        meas tran t_n3  when v(n3)=$&vh rise=1 td=28n
        meas tran t_n4  when v(n4)=$&vh rise=1 td=28n
        meas tran t_n5  when v(n5)=$&vh rise=1 td=28n
        meas tran t_n6  when v(n6)=$&vh rise=1 td=28n
        meas tran t_n7  when v(n7)=$&vh rise=1 td=28n

        * phase advance per node
        let edges = vector(9)
        let edges[0] = t_n0
        let edges[1] = t_n1
        let edges[2] = t_n2
        let edges[3] = t_n3
        let edges[4] = t_n4
        let edges[5] = t_n5
        let edges[6] = t_n6
        let edges[7] = t_n7
        let edges[8] = t_n0
        let found = (vecmin(edges) gt 0) * (t_n0b gt 0)
        let period = (t_n0b - t_n0)*found + (1 - found)
        let advance = vector(8)
        let k = 0
        while k lt 8
          let step = edges[k+1] - edges[k]
          let step = step + period*(step lt 0)
          let advance[k] = 360 - 360*step/period
          let k = k + 1
        end
        let mean_advance = mean(advance)
        let spread = vecmax(abs(advance - mean_advance))
        let n = floor(mean_advance/45 + 0.5)
        let n = (n - 8*(n gt 7)) * found * (spread lt 20)

        if $release eq 1
          echo mode = $&n
          echo mode_case_s{$state}_c{$current} = $&n
        else
          echo free_mode_s{$state}_c{$current} = $&n
        end

        * phase order at the buffer outputs, on one case only
        let first = ($release eq 1) * ($current eq 1) * ($state eq 0)
        if first gt 0
          let t_p = vector(9)
          let t_p0 = -1
          let t_p1 = -1
          let t_p2 = -1
          let t_p3 = -1
          let t_p4 = -1
          let t_p5 = -1
          let t_p6 = -1
          let t_p7 = -1
          meas tran t_p0 when v(ph0)=$&vh rise=1 td=28n
          meas tran t_p1 when v(ph1)=$&vh rise=1 td=28n
          meas tran t_p2 when v(ph2)=$&vh rise=1 td=28n
          meas tran t_p3 when v(ph3)=$&vh rise=1 td=28n
          meas tran t_p4 when v(ph4)=$&vh rise=1 td=28n
          meas tran t_p5 when v(ph5)=$&vh rise=1 td=28n
          meas tran t_p6 when v(ph6)=$&vh rise=1 td=28n
          meas tran t_p7 when v(ph7)=$&vh rise=1 td=28n
          let t_p[0] = t_p0
          let t_p[1] = t_p1
          let t_p[2] = t_p2
          let t_p[3] = t_p3
          let t_p[4] = t_p4
          let t_p[5] = t_p5
          let t_p[6] = t_p6
          let t_p[7] = t_p7
          let t_p[8] = t_p0
          let spacing = vector(8)
          let k = 0
          while k lt 8
            let step = t_p[k+1] - t_p[k]
            let step = step + period*(step lt 0)
            let spacing[k] = 360*step/period
            let k = k + 1
          end
          let worst = vecmax(abs(spacing - 45))
          let order_ok = (vecmin(t_p) gt 0) * (worst lt 10)
          echo order_ok = $&order_ok
          echo order_worst_deg = $&worst
        end
      end
    end
  end
end
.endc
.end
