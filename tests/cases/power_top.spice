* test top for lumphase.power.sensed_top: two blocks, a kit buffer, a mux load
.subckt small vdd vss in
+ out
XRING  vdd vss in n1  ring
XDTC   vdd vss n1
+      n2  dtc
XBUF   n2 vss vss vdd vdd out  sky130_fd_sc_hd__buf_2
XMUX   out out out out vss vss vss vss vdd vdd m  sky130_fd_sc_hd__mux4_1
Cw     out vss 2f   $ wire estimate
.ends small
