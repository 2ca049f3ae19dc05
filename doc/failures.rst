Design failures
===============

Each entry is a failure met while building Suclor, with its cause and the fix we carry.

Supervisor logic
----------------

Upper-case image path
   A ``sim_args`` path with capitals left d_cosim unconnected, and ngspice only warned of
   mismatched input counts and ran on with every logic output at 0. ngspice lowers the case of
   ``sim_args``. The loop bench now compiles the image into its run folder and names it by a
   relative, lower-case path, and the smoke run fails on that warning.

Reset from time 0
   With rst_n low from time 0 the outputs read 0 until the first clock edge, because ivlng sets
   the inputs before any process waits and Icarus sees no falling edge on rst_n. The loop bench
   holds rst_n low until both clocks have run.

Enum in a conditional
   Icarus rejected ``next = override ? ACQUIRE : SEARCH`` without a cast. It is written as if/else.

A double-edge case that tested a missing edge
   The first two-edges-in-one-cycle case merged its extra pulse into the next ref4 pulse, so a
   planted bug that accepted any edge count passed. The case now uses a notch and a pulse, so the
   synchroniser reads high, low, high, low.

Sizing sweeps
-------------

Vectors that start with a minus sign
   ``wrdata file -i(vc) -i(vb)`` wrote one column, because ngspice reads the list as one
   difference. The sweeps save ``i(vc)`` and negate in Python.

fT where beta is low
   Taking fT where the current gain is 10 fails once beta falls below 10 at high current. The
   sweep now reads the gain near min(10, beta/3) and removes the beta pole.

CML dividers
------------

Clock common mode against headroom
   A directly fed clock pair at a 1.85 V common mode sits about 0.5 V forward on its base-collector
   junction at vcc 2.375 V. The clock is AC-coupled through cap_cmim and rebiased at 0.56 vcc.

npn tails
   npn tails under clock pairs whose emitters sit near 0.5 V saturate. The tails are lv NMOS with
   0.1 V of rppd degeneration.

Overshoot with a large clock
   A wide tail (54 um at 0.5 um) turned the rectified clock at the clock-pair emitters into about
   15 percent tail ripple, and the latch's base-collector voltage reached 0.31 V with a 500 mV
   clock. The tails were cut to 18 um at 0.26 um and the load lowered to 296 Ohm.

I/Q skew from the second divider
   Without ``ckdummy`` on q4, I/Q at 4 GHz is 86.9 degrees at tt (``benches/div_tb.sp``,
   schematic), from div2g's clock input on i4 alone. With the dummy it is 89.8 degrees.

I/Q at 2 GHz
   The level shifter loads i2 and not q2, so the 2 GHz I/Q spacing is 84 to 87 degrees in
   ``benches/div_tb.sp``. No row holds it, and a copy of the shifter's input on q2 would mend it.
   It is open.

Loop bench
----------

Behavioural oscillator operating point
   The behavioural oscillator integrates its excess phase on a capacitor. At the operating point a
   small offset of Vctrl from 0.60 V drove that node to an enormous voltage and the operating point
   failed. The integrator's current is now zero at time 0.
