Timed slice of the transistor loop
==================================

The whole transistor deck of the loop bench (the analog top with every block,
its kit buffers and phase-mux loads, and the RTL modulator in Icarus) was run
for 50 ns at tt_027C_1v80 on one core, starting from its
operating point with the ring released by start. It is made by
``python3 -m lumphase.loop --slice doc/loop_slice.rst``.

The measured cost is given in the table below.

=================================  ============
Quantity                           Value
=================================  ============
Simulated time                     50 ns
Accepted time points               4343
Points per ns                      86.9
Transient CPU time                 176.4 s
Time per point                     40.6 ms
Minutes per simulated microsecond  58.8
Operating point                    3.3 s
Wall time of the run               190.9 s
=================================  ============

At this rate the 100 reference cycles of the settling run would
take about 118 minutes on transistors alone, and the transistor
run of about 340 ns takes about 20 minutes. The loop bench
therefore settles the loop with a behavioural ring and divider fitted at the
corner, and keeps the whole transistor deck for the short run that starts in
lock.
