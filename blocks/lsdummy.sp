* Copy of the level shifter's input stage, hung on q2 so that q2 carries the same load as i2

.subckt lsdummy in_p in_n ibias vcc vss

* tail
* The gate is ls's own bias diode (ibias is the ib_ls net), so ib_ls is not split and the tail
* follows ls's 300 uA at every corner.
xmt tail ibias vss vss sg13_lv_nmos w=7.5u l=0.5u ng=3 ad=1.7p as=1.7p pd=11.36u ps=11.36u $ as in ls
xre emit tail vss rsil w=0.5u l=60u $ as in ls

* input pair and loads, as in ls
* The collector swing sets the Miller charge that the pair draws from q2, so the loads stay real.
* ls also hangs its coupling cap and self-biased inverter on a_p. Copying them moved the 2 GHz
* spacing by under 0.1 degree (div bench at tt, slow and fast, schematic), so they are left out.
xq_p a_n in_p emit vss npn13G2 Nx=1 $ as in ls
xq_n a_p in_n emit vss npn13G2 Nx=1
xr_p vcc a_p vss rsil w=0.5u l=144u $ 2 kOhm as in ls
xr_n vcc a_n vss rsil w=0.5u l=144u
cw_a_p a_p vss 4f $ wire estimate, as in ls

.ends lsdummy
