* Feedback divider left open, for the loop's starting operating point only

* Newton finds no operating point with the TSPC chain behind the level shifter, so the
* starting point is solved without it and its nodes start from 0 V in the transient.
.subckt fbdiv ck fb clk_log vdd vss
rfb fb vss 1meg
rlog clk_log vss 1meg
cck ck vss 3f
.ends
