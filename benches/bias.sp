bias : bias currents into their consumers, and start-up from enable
* =============================================================================
* bias.sp : bias currents and start-up settling
* =============================================================================
.param vdd=1.8

* -----------------------------------------------------------------------------
* Supply and enable
* -----------------------------------------------------------------------------
* The bias is off through the operating point and is enabled at 2 us.
Vdd    vdd    0  {vdd}
Vbias  vdd    vddb 0
Ven    en_src 0  pwl(0 {vdd} 2u {vdd} 2.0002u 0)
Xen    en_src 0 0 vdd vdd en_n  sky130_fd_sc_hd__buf_2
Cw_en  en_n   0  5f   $ wire estimate, logic to bias

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
XDUT   vddb 0 en_n ib_v2i ib_dtc ib_cp  bias
Cw_v   ib_v2i 0  20f  $ wire estimate, bias to v2i
Cw_d   ib_dtc 0  20f  $ wire estimate, bias to dtc
Cw_c   ib_cp  0  20f  $ wire estimate, bias to cp

* -----------------------------------------------------------------------------
* Consumers
* -----------------------------------------------------------------------------
Vmv    ib_v2i lv 0
Vmd    ib_dtc ld 0
Vmc    ib_cp  lc 0

* static levels through kit cells
Vtie   tie_src 0 {vdd}
Xhi    tie_src 0 0 vdd vdd tie_hi  sky130_fd_sc_hd__buf_2
Xlo    tie_hi  0 0 vdd vdd tie_lo  sky130_fd_sc_hd__inv_2

* v2i at vctrl = 0 with the filter bypassed until 7 us
Vfast  fast_src 0 pwl(0 {vdd} 7u {vdd} 7.0002u 0)
Xfast  fast_src 0 0 vdd vdd fast  sky130_fd_sc_hd__buf_2
XV2I   vdd 0 lv 0 fast vbp vbn  v2i

* The ring is held at rest by start, as it is through the bias wait. It loads
* vbp and vbn with its starving gates, and a running ring would cost hours here.
XRING  vdd 0 vbp vbn tie_hi tie_lo tie_lo tie_lo tie_lo tie_hi tie_hi tie_hi tie_hi
+      n0 n1 n2 n3 n4 n5 n6 n7 clk  ring
Cclk   clk 0 15f   $ mmd input and wire estimate
XOB0   vdd 0 n0 ph0  outbuf
XOB1   vdd 0 n5 ph1  outbuf
XOB2   vdd 0 n2 ph2  outbuf
XOB3   vdd 0 n7 ph3  outbuf
XOB4   vdd 0 n4 ph4  outbuf
XOB5   vdd 0 n1 ph5  outbuf
XOB6   vdd 0 n6 ph6  outbuf
XOB7   vdd 0 n3 ph7  outbuf
Cph0   ph0 0 6f    $ wire estimate, buffer to phase mux
Cph1   ph1 0 6f    $ wire estimate, buffer to phase mux
Cph2   ph2 0 6f    $ wire estimate, buffer to phase mux
Cph3   ph3 0 6f    $ wire estimate, buffer to phase mux
Cph4   ph4 0 6f    $ wire estimate, buffer to phase mux
Cph5   ph5 0 6f    $ wire estimate, buffer to phase mux
Cph6   ph6 0 6f    $ wire estimate, buffer to phase mux
Cph7   ph7 0 6f    $ wire estimate, buffer to phase mux

* dtc held at code 0 with the reference low
XDTC   vdd 0 ld tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo dtc_out  dtc
Cdtc   dtc_out 0 5f   $ wire estimate, dtc to pfd

* pump held idle, its output on the filter preset tap
XCP    vdd 0 tie_lo tie_hi tie_lo tie_hi lc tie_lo tie_lo tie_hi vctrl  cp
XLPF   vdd 0 vctrl tie_hi tie_lo  lpf

* -----------------------------------------------------------------------------
* Second copy, enabled while its supply ramps
* -----------------------------------------------------------------------------
* This copy must leave the zero state with en_n held low from the start.
Vramp  vddr   0  pwl(0 0 20u {vdd})
Xenr   0      0 0 vddr vddr en_n_r  sky130_fd_sc_hd__buf_2
XRAMP  vddr 0 en_n_r ib_v2i_r ib_dtc_r ib_cp_r  bias
Vmr    ib_v2i_r lvr 0
XLVR   lvr lvr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDR   ib_dtc_r ib_dtc_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCR   ib_cp_r  ib_cp_r  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Start-up and settled currents
* -----------------------------------------------------------------------------
* Gear integration is used because trapezoidal ringing on the mirror currents
* would otherwise spoil the 1 % settling measure.
.option method=gear

.control
set num_threads=1
save all @m.xv2i.xmfl.msky130_fd_pr__nfet_01v8[id]
tran 2n 60u 0 20n

meas tran ib_off_v2i  avg i(Vmv)   from=1.5u to=1.9u
meas tran ib_off_dtc  avg i(Vmd)   from=1.5u to=1.9u
meas tran ib_off_cp   avg i(Vmc)   from=1.5u to=1.9u
meas tran iv_end      avg i(Vmv)   from=55u  to=60u
meas tran id_end      avg i(Vmd)   from=55u  to=60u
meas tran ic_end      avg i(Vmc)   from=55u  to=60u
meas tran idd_end     avg i(Vbias) from=55u  to=60u
meas tran vdd_end     avg v(vdd)   from=55u  to=60u
meas tran ir_end      avg i(Vmr)   from=55u  to=60u
let floor_current = @m.xv2i.xmfl.msky130_fd_pr__nfet_01v8[id]
meas tran ifloor_end  avg floor_current from=55u  to=60u
meas tran t_enable    when v(en_n)=0.9 fall=1

* Last time each current was outside 1 % of its settled value. The window for
* ib_v2i ends before the v2i bypass opens at 7 us, because that switch puts a
* few ns of charge on the ib_v2i node.
let error_v2i = abs(i(Vmv) / iv_end - 1)
meas tran t_settled   when error_v2i=0.01 cross=last from=2u to=6.9u
let error_cp = abs(i(Vmc) / ic_end - 1)
meas tran t_settled_cp when error_cp=0.01 cross=last from=2u

* floor mirror of the v2i
let error_floor = abs(floor_current / ifloor_end - 1)
meas tran t_settled_floor when error_floor=0.01 cross=last

let ib_v2i_ua      = iv_end * 1e6
let ib_dtc_ua      = id_end * 1e6
let ib_cp_ua       = ic_end * 1e6
let ib_off_na      = (abs(ib_off_v2i) + abs(ib_off_dtc) + abs(ib_off_cp)) * 1e9
let bias_power_uw  = idd_end * vdd_end * 1e6
let settle_us      = (t_settled - t_enable) * 1e6
let settle_cp_us   = (t_settled_cp - t_enable) * 1e6
let ramp_start_ua  = ir_end * 1e6
let floor_ua       = ifloor_end * 1e6
let floor_settle_us = (t_settled_floor - t_enable) * 1e6
print ib_v2i_ua ib_dtc_ua ib_cp_ua ib_off_na bias_power_uw settle_us settle_cp_us ramp_start_ua
print floor_ua floor_settle_us
.endc
.end
