* =============================================================================
* standin_bias.spice : stand-in bias, resistive loads on the current outputs
* =============================================================================
* Used only to bring the loop bench up. A run that takes it never reports lock.
.subckt bias vdd vss en_n ib_v2i ib_dtc ib_cp
R1  ib_v2i vss 1meg
R2  ib_dtc vss 1meg
R3  ib_cp  vss 1meg
.ends bias
