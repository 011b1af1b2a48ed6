* =============================================================================
* standin_pfd.spice : stand-in tristate PFD with 150 ps reset delay
* =============================================================================
* Used only to bring the loop bench up. A run that takes it never reports lock.
* The trim inputs are left open, because the stand-in has no offset to trim.
.subckt pfd vdd vss ref fb up upb dn dnb sign
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
AIN   [ref fb] [ref_d fb_d]  standin_pfd_in
AHI   high  standin_pfd_high
AUP   high ref_d NULL reset up_d upb_d  standin_pfd_ff
ADN   high fb_d  NULL reset dn_d dnb_d  standin_pfd_ff
ARST  [up_d dn_d] reset  standin_pfd_and
ASGN  up_d dn_d NULL NULL sign_d sign_n  standin_pfd_ff
AOUT  [up_d upb_d dn_d dnb_d sign_d] [up upb dn dnb sign]  standin_pfd_out
.model standin_pfd_in   adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
.model standin_pfd_high d_pullup
.model standin_pfd_ff   d_dff clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12
+ rise_delay=1e-12 fall_delay=1e-12
.model standin_pfd_and  d_and rise_delay=150e-12 fall_delay=30e-12
.model standin_pfd_out  dac_bridge out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12
.ends pfd
