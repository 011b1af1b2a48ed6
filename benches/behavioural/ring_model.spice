* =============================================================================
* ring_model.spice : behavioural ring fitted to f(vctrl) at one corner
* =============================================================================
* The table is filled in per corner from the transistor ring's own runs. The
* output is an event-driven clock, so its edges carry no analog time-step jitter.
.subckt ring_model vctrl clk
AVCO  vctrl clk  ring_model_table
.model ring_model_table d_osc cntl_array=[@CONTROL@] freq_array=[@FREQUENCY@]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.ends ring_model
