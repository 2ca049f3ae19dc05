* Second-order passive loop filter

.subckt lf vctrl vss

xr vctrl mid vss rsil w=1u l=1450u
xc1a mid vss cap_cmim w=58u l=58u
xc1b mid vss cap_cmim w=58u l=58u
xc2 vctrl vss cap_cmim w=15.2u l=15.2u
cw_vctrl vctrl vss 30f

.ends lf
