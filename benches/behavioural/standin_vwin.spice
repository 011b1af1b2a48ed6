* =============================================================================
* standin_vwin.spice : stand-in window monitor, outputs held low
* =============================================================================
* Used only to bring the loop bench up. A run that takes it never reports lock.
.subckt vwin vdd vss clk vctrl hi lo
C1  vctrl vss 5f
C2  clk   vss 5f
R1  hi    vss 10k
R2  lo    vss 10k
.ends vwin
