* =============================================================================
* standin_v2i.spice : stand-in v2i, input load only
* =============================================================================
* Used only to bring the loop bench up. A run that takes it never reports lock.
.subckt v2i vdd vss ib vctrl fast vbp vbn
C1  vctrl vss 20f
R1  vbp   vdd 1meg
R2  vbn   vss 1meg
.ends v2i
