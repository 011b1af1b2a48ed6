startup : ring oscillation mode from equal voltages on nodes i and i-4, and phase spacing at 800 MHz
* =============================================================================
* startup.sp : ring start-up mode and output phase spacing
* =============================================================================
.param vdd=1.8

* The mode is judged to 20 degrees and the spacing to a tenth of a degree,
* and ngspice's default reltol of 1e-3 holds both. KLU runs each step about a
* seventh faster than the default solver. rshunt gives the mmd's dynamic
* nodes a path to ground, as in the tuning bench. Device bypass skips the
* evaluation of devices whose voltages have not moved. It cut the device
* loads, 80 % of the run, by a third, and moved the spacing of six runs at
* tt and ss -40 C by 0.032 degrees at most.
.option reltol=1e-3 klu rshunt=1e10 bypass=1

* -----------------------------------------------------------------------------
* Case parameters, stepped by the control loop
* -----------------------------------------------------------------------------
* state 0: all nodes at mid-rail, 1: 11001100, 2: 10101010 (n0 first),
* 3: a Mode-3 snapshot, node i at 0.5 + 0.5 sin(135 i + 22.5) of vdd
.param state=0 release=1 band=15 vctl=0.5
.param ic0={state==3 ? 0.6913 : (state==0 ? 0.5 : 1)}
.param ic1={state==3 ? 0.6913 : (state==0 ? 0.5 : (state==1 ? 1 : 0))}
.param ic2={state==3 ? 0.0381 : (state==0 ? 0.5 : (state==1 ? 0 : 1))}
.param ic3={state==3 ? 0.9619 : (state==0 ? 0.5 : 0)}
.param ic4={state==3 ? 0.3087 : (state==0 ? 0.5 : 1)}
.param ic5={state==3 ? 0.3087 : (state==0 ? 0.5 : (state==1 ? 1 : 0))}
.param ic6={state==3 ? 0.9619 : (state==0 ? 0.5 : (state==1 ? 0 : 1))}
.param ic7={state==3 ? 0.0381 : (state==0 ? 0.5 : 0)}
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8)}

* -----------------------------------------------------------------------------
* Supply, bias and control voltage
* -----------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
Ven    en_src   0  0
Xen    en_src   0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
XBIAS  vdd 0 en_n ib_v2i ib_dtc ib_cp  bias
Cw_ib  ib_v2i   0  20f   $ wire estimate, bias to v2i
XLD    ib_dtc   ib_dtc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ dtc input diode
XLC    ib_cp    ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cp input diode

* filter resistor as the source impedance of vctrl
Vctl   vc_src   0  {vctl}
Rctl   vc_src   vctrl 8.8k

Vfast  fast_src 0  0
Xfast  fast_src 0 0 vdd vdd fast  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Band code, start and divide ratio through kit cells
* -----------------------------------------------------------------------------
Vb0    b0_src   0  {vdd*bit0}
Vb1    b1_src   0  {vdd*bit1}
Vb2    b2_src   0  {vdd*bit2}
Vb3    b3_src   0  {vdd*bit3}
XB0    b0_src   0 0 vdd vdd bank0    sky130_fd_sc_hd__buf_2
XB1    b1_src   0 0 vdd vdd bank1    sky130_fd_sc_hd__buf_2
XB2    b2_src   0 0 vdd vdd bank2    sky130_fd_sc_hd__buf_2
XB3    b3_src   0 0 vdd vdd bank3    sky130_fd_sc_hd__buf_2
XI0    b0_src   0 0 vdd vdd bank_n0  sky130_fd_sc_hd__inv_2
XI1    b1_src   0 0 vdd vdd bank_n1  sky130_fd_sc_hd__inv_2
XI2    b2_src   0 0 vdd vdd bank_n2  sky130_fd_sc_hd__inv_2
XI3    b3_src   0 0 vdd vdd bank_n3  sky130_fd_sc_hd__inv_2

* start rises after the operating point and falls at 2 ns when release = 1.
* With start high through the operating point the cut virtual rails of n0 and
* n4 float, and ngspice falls back to a transient operating point.
Vst    st_src   0  pwl(0 0 0.05n 0 0.1n {vdd*release} 2n {vdd*release} 2.05n 0)
Xst    st_src   0 0 vdd vdd start    sky130_fd_sc_hd__buf_2

* divide-by-two setting of the first two cells
Vlo    lo_src   0  0
XRL    lo_src   0 0 vdd vdd ratio_lo sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Oscillator, divider and loads
* -----------------------------------------------------------------------------
XV2I   vdd 0 ib_v2i vctrl fast vbp vbn  v2i
XRING  vdd 0 vbp vbn start bank0 bank1 bank2 bank3 bank_n0 bank_n1 bank_n2 bank_n3
+      n0 n1 n2 n3 n4 n5 n6 n7 clk  ring

* The tap buffer drives the mmd's first two 2/3 cells, dividing by two as
* they do at ratio 16, so clk carries the divider's own input cell and that
* cell its own load. The rest of the mmd runs at a sixteenth of the ring's
* rate, loads nothing on the ring and made every step 40 % dearer.
Cw_clk clk      0  4f    $ wire estimate, ring tap to mmd
XD0    vdd 0 clk  ratio_lo ratio_lo clk1 mod0  div23
Cw_c1  clk1     0  2f    $ wire estimate, as in the mmd
XD1    vdd 0 clk1 ratio_lo ratio_lo clk2 mod1  div23
Cw_c2  clk2     0  17f   $ third cell's clock input and its wire estimate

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
* Initial state
* -----------------------------------------------------------------------------
* clk starts high, where the tap buffer holds it whenever n0 is above its trip.
* With n0 at mid-rail (state 0) the buffer's first inverter sits at its trip in
* some samples, clk rests between the rails, and the first mmd cell's toggle
* loop has no operating point that gmin or source stepping finds (ff -40 C
* samples 5 and 14 hung in the transient operating point).
.ic v(clk)={vdd}
.ic v(n0)={ic0*vdd} v(n1)={ic1*vdd} v(n2)={ic2*vdd} v(n3)={ic3*vdd}
+   v(n4)={ic4*vdd} v(n5)={ic5*vdd} v(n6)={ic6*vdd} v(n7)={ic7*vdd}

.control
set wr_singlescale
set wr_vecnames

* -----------------------------------------------------------------------------
* Start-up cases
* -----------------------------------------------------------------------------
* Band 15 at vctrl 0.5 V is the lowest starving current and band 0 at 1.2 V
* the highest. The mode is the mean phase advance from node i-1 to node i in
* steps of 45 degrees, read from the first rising edge of every node after a
* judging time and the second of n0, and 0 where a node does not toggle or
* the steps disagree by 20 degrees or more. Without start only 10101010 at
* the highest current is run, and it gates nothing. Band 15 needs no step
* under 40 ps, which is still 58 points a cycle at its fastest corner.
*
* The transient is paused at checkpoints and the mode read from a window of
* about two periods before each. A case is judged once every reading over
* three periods gives the same mode with its steps within 20 degrees, and
* the run then ends. Otherwise it is judged after 28 ns on band 15 and 18 ns
* on band 0, the settling of the slowest sample at ss -40 C with 6 ns to
* spare, and the run ends at 40 or 22 ns. 10101010 on band 0 is always
* judged at 18 ns, because band search takes its frequency and the frequency
* still creeps by a few percent after the mode has settled. Its first pause
* comes after the edges that give that frequency, because a pause moves later
* edges by up to 0.2 ps and the first band guess can turn on that.
*
* A ring more than a quarter slower than that slowest sample, where 2 ns and
* 5.2 of its periods (11.5 on band 0) reach past 28 ns (18 ns), has both
* times moved out by the difference and its window cap raised to 2.2 of its
* periods. Its window may also grow to four caps where it holds one edge of
* n0 but not two after 2 ns and two caps, which no ring of today's spread
* shows. The control block ends each transient, so the stop times of 160 and
* 88 ns are only bounds.
*
* Vectors live in the plot of their run, so figures carried from one run to
* the next are kept in variables.
set f_high = 0
foreach release 1 0
  foreach current 0 1
    foreach state 0 1 2
      let wanted = ($release eq 1) + ($state eq 2)*($current eq 1)
      if wanted gt 0
        alterparam release=$release
        alterparam state=$state
        let fixed = ($release eq 1)*($state eq 2)*($current eq 1)

        * first windows of 2.2 periods at 300 MHz and 1 GHz, at most 2.2
        * periods of the slowest samples (250 and 900 MHz)
        delete all
        if $current eq 0
          alterparam band=15
          alterparam vctl=0.5
          reset
          let t_end = 40n
          let t_late = 28n
          let late_periods = 5.2
          let t_check = 1n
          let window = 7.3n
          let window_cap = 8.8n
        else
          alterparam band=0
          alterparam vctl=1.2
          reset
          let t_end = 22n
          let t_late = 18n
          let late_periods = 11.5
          let t_check = 0.4n
          let window = 2.2n
          let window_cap = 2.5n
        end
        let t_next = 2n + window + (t_late + window_cap - 2n - window)*fixed
        stop when time > $&t_next
        if $current eq 0
          tran 20p 160n 0 40p
        else
          tran 20p 88n 0 20p
        end
        let vh = v(vdd)[0]/2

        * checkpoints
        let judged = 0
        let chain_from = -1
        let chain_mode = 0
        let checks = 0
        while judged eq 0
          let t_now = time[length(time) - 1]
          let finished = t_now gt (t_end - 1p)
          let late = finished + fixed + ((t_now - window) ge t_late)
          let td = t_now - window + (t_late - t_now + window)*(late gt 0)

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
          meas tran t_n0  when v(n0)=$&vh rise=1 td=$&td
          meas tran t_n0b when v(n0)=$&vh rise=2 td=$&td
          meas tran t_n1  when v(n1)=$&vh rise=1 td=$&td
          meas tran t_n2  when v(n2)=$&vh rise=1 td=$&td
          meas tran t_n3  when v(n3)=$&vh rise=1 td=$&td
          meas tran t_n4  when v(n4)=$&vh rise=1 td=$&td
          meas tran t_n5  when v(n5)=$&vh rise=1 td=$&td
          meas tran t_n6  when v(n6)=$&vh rise=1 td=$&td
          meas tran t_n7  when v(n7)=$&vh rise=1 td=$&td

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

          * judging times of a slower ring
          let late_shift = (2n + late_periods*period - t_late)*found
          if late_shift gt 0
            let t_late = t_late + late_shift
            let t_end = t_end + late_shift
            let window_ring = 2.2*period + 0.1n
            let window_cap = window_cap + (window_ring - window_cap)*(window_ring gt window_cap)
          end

          * judge late, or early on three periods of one steady mode
          if late gt 0
            let judged = found + finished
          else
            if n eq 0
              let chain_from = -1
            else
              let restart = (chain_from lt 0) + (n ne chain_mode)
              if restart gt 0
                let chain_from = td
                let chain_mode = n
              end
              let judged = (td - chain_from) ge 3*period
            end
            if found gt 0
              let window = 2.2*period + 0.1n
            else
              let window = window*1.25
              let short = (t_n0 gt 0)*(t_n0b lt 0)*(t_now gt (2n + 2*window_cap))
              let window_top = window_cap*(1 + 3*short)
              let window = window - (window - window_top)*(window gt window_top)
            end
          end

          let checks = checks + 1
          if checks gt 200
            echo startup: no judgement after 200 checkpoints
            let judged = 1
          end
          * A ring with no edge of n0 in its window well after release skips
          * to the late reading, and past it runs to the end. Checkpoints gain
          * nothing on a latched ring and more than doubled the cost of its
          * run. Right after release a ring at ss -40 C can show no edge of
          * n0 in its first windows, and skipping it then lost the early
          * judgement in most band 0 cases there.
          if judged eq 0
            let t_next = t_now + t_check
            let idle = (t_n0 lt 0)*(((t_now gt (2n + 2*window_cap)) + late) gt 0)
            let t_skip = t_late + window_cap
            let t_next = t_next + (t_skip - t_next)*idle*(t_next lt t_skip)
            let t_next = t_next + (t_end - t_next)*idle*(late gt 0)
            delete all
            let t_next = t_next + (t_end - t_next)*(t_next gt t_end)
            stop when time > $&t_next
            resume
          end
        end
        delete all
        let judged_ns = td*1e9

        if $release eq 1
          echo mode = $&n
          echo mode_case_s{$state}_c{$current} = $&n
          echo mode_judged_ns_s{$state}_c{$current} = $&judged_ns
          if fixed gt 0
            let f_case = found/period
            set f_high = "$&f_case"
          end
        else
          echo free_mode_s{$state}_c{$current} = $&n
        end
      end
    end
  end
end

* -----------------------------------------------------------------------------
* Band and control voltage for 800 MHz
* -----------------------------------------------------------------------------
* Band search leaves vctrl near the 17/36 ladder tap of vdd (0.85 V at
* 1.8 V), so the ring is set up as the loop would find it. A first band is
* taken from band 0 at 1.2 V, assuming that the tap runs 0.82 times as fast
* and that each band adds 9.5 % of the node capacitance. A run on that band
* for 5.5 of those predicted periods after 3 ns, 10 ns at 800 MHz, then sets
* the band nearest 800 MHz at the tap, and vctrl is trimmed toward 800 MHz on
* the slope between the tap and 1.2 V. That run is not paused, for the same
* reason as the run that gives the frequency of band 0.
* Both runs start from the Mode-3 snapshot without start. After a start pulse
* the phases take over 60 ns to settle at ss -40 C, while from the snapshot
* the run reads the frequency within 1 % after 3 ns.
let kband = 0.095
let vdd_run = v(vdd)[0]
let vtap = vdd_run*17/36
let f_high = $f_high
if f_high gt 0
  let guess = floor((0.82*f_high/800e6 - 1)/kband + 0.5)
  let guess = guess*(guess gt 0)
  let guess = guess - (guess - 15)*(guess gt 15)
  let t_tap = 3n + 5.5*(1 + kband*guess)/(0.82*f_high)
  set guess = "$&guess"
  set vtap = "$&vtap"
  set t_tap = "$&t_tap"
  alterparam band=$guess
  alterparam vctl=$vtap
  alterparam state=3
  alterparam release=0
  reset
  tran 20p $t_tap
  let vh = v(vdd)[0]/2
  let t_m0 = -1
  let t_m4 = -1
  meas tran t_m0 when v(n0)=$&vh rise=1 td=3n
  meas tran t_m4 when v(n0)=$&vh rise=4 td=3n
  let f_tap = (t_m4 gt 0)*3/(t_m4 - t_m0 + (t_m4 le 0))
  if f_tap gt 0
    let kband = 0.095
    let guess = $guess
    let vtap = $vtap
    let f_high = $f_high
    let scale = f_tap*(1 + kband*guess)
    let best = floor((scale/800e6 - 1)/kband + 0.5)
    let best = best*(best gt 0)
    let best = best - (best - 15)*(best gt 15)
    let f_best = scale/(1 + kband*best)
    let slope = (f_high/scale - 1)/(1.2 - vtap)
    let slope = slope*(slope gt 0.1) + 0.1*(slope le 0.1)
    let vset = vtap + (800e6/f_best - 1)/slope
    let vlow = v(vdd)[0]*5/18
    let vtop = v(vdd)[0]*12/18
    let vset = vset + (vlow - vset)*(vset lt vlow) + (vtop - vset)*(vset gt vtop)
    echo spacing_band = $&best
    echo spacing_vctrl_v = $&vset

* -----------------------------------------------------------------------------
* Phase spacing
* -----------------------------------------------------------------------------
* The post script reads the spacing over the last 12 ns, 15 periods, and
* fails where a pair's mean moves by more than 0.25 degrees between the two
* halves. The run is paused at 28 ns and after every further 4 ns, up to
* 95.51 ns, and judged each time by that same script, and it ends on the first
* reading that passes with a drift of at most 0.05 degrees. The phases settle
* within 15 ns from the snapshot at four corners, but with a time constant
* of 20 to 25 ns at ss -40 C, where a reading passes the 0.25 degree check
* while its pairs are still up to 0.9 degrees from where they settle. A
* drift of 0.05 degrees leaves about 0.25 degrees to go at 25 ns, and is
* reached near 90 ns there. A run that reaches its end is left to the post,
* and it ends short of 96 ns because runs to 99.5 and 100 ns ended on
* "timestep too small" at their last point.
* The step is 10 ps. With 20 ps steps the buffered edges at ff 125 C hold one
* or two points each, and the error of their crossing times beats against the
* period every 8 to 25 cycles by up to 0.4 degrees, which is enough to fail
* the check on phases that are steady. The edges after 17 and 26 ns give the
* phase order and how far any output still moves against ph0
* (spacing_move_deg).
    alterparam band=$&best
    alterparam vctl=$&vset
    reset
    let t_next = 28n
    stop when time > $&t_next
    tran 10p 95.51n 0 10p
    let vh = v(vdd)[0]/2
    let ta = vector(8)
    let tb = vector(8)
    let t_a0b = -1
    meas tran t_a0b when v(ph0)=$&vh rise=2 td=17n
    foreach phase 0 1 2 3 4 5 6 7
      let t_a = -1
      let t_b = -1
      meas tran t_a when v(ph$phase)=$&vh rise=1 td=17n
      meas tran t_b when v(ph$phase)=$&vh rise=1 td=26n
      let ta[$phase] = t_a
      let tb[$phase] = t_b
    end
    let period = t_a0b - ta[0]
    let found = (vecmin(ta) gt 0)*(vecmin(tb) gt 0)*(period gt 0)
    let period = period*found + (1 - found)
    let rel_a = (ta - ta[0])/period
    let rel_b = (tb - tb[0])/period
    let move = (rel_b - floor(rel_b)) - (rel_a - floor(rel_a))
    let move = 360*abs(move - floor(move + 0.5))
    let drift = vecmax(move)*found
    echo spacing_move_deg = $&drift

    * phase order at the buffer outputs, from the edges after 26 ns
    let t_p = vector(9)
    foreach phase 0 1 2 3 4 5 6 7
      let t_p[$phase] = tb[$phase]
    end
    let t_p[8] = tb[0]
    let spacing = vector(8)
    let k = 0
    while k lt 8
      let step = t_p[k+1] - t_p[k]
      let step = step + period*(step lt 0)
      let spacing[k] = 360*step/period
      let k = k + 1
    end
    let worst = vecmax(abs(spacing - 45))
    let order_ok = found * (worst lt 10)
    echo order_ok = $&order_ok
    echo order_worst_deg = $&worst

    * stretches until the reading is steady
    * A missing verdict removes the waveform, so the post fails plainly.
    let stretches = 1
    let reading_done = 0
    while reading_done eq 0
      wrdata spacing.dat v(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
      shell rm -f steady.cmd
      shell PYTHONPATH=$ROOT python3 -m lumphase.phase_spacing --last 12e-9 --settled 0.05 --verdict steady.cmd spacing.dat
      let spacing_steady = -1
      source steady.cmd
      let t_now = time[length(time) - 1]
      let reading_done = (spacing_steady ne 0) + (t_now gt 95.5n)
      if reading_done eq 0
        let stretches = stretches + 1
        let t_next = t_now + 4n
        delete all
        if t_next lt 95.5n
          stop when time > $&t_next
        end
        resume
      end
    end
    delete all
    if spacing_steady lt 0
      echo startup: the phase spacing script gave no verdict
      shell rm -f spacing.dat
    end
    echo spacing_stretches = $&stretches
  end
end
.endc
.end
