* =============================================================================
* standin_cp.spice : stand-in charge pump, 50 uA each way
* =============================================================================
* Used only to bring the loop bench up. A run that takes it never reports lock.
.subckt cp vdd vss up upb dn dnb ib icp0 icp1 en out
BUP  vdd out  I = 50u * 0.25 * (1 + tanh((V(up, vss) - 0.9) / 0.03)) * (1 + tanh((V(en, vss) - 0.9) / 0.03))
BDN  out vss  I = 50u * 0.25 * (1 + tanh((V(dn, vss) - 0.9) / 0.03)) * (1 + tanh((V(en, vss) - 0.9) / 0.03))
.ends cp
