* graph_a.sp with gate and drain of xn2 swapped
.param wn=1u
.subckt inv a y vdd vss
.param w_p=2u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w={w_p} l=0.13u ng=1
.ends inv
.subckt top in out vdd vss
xi1 in mid vdd vss inv w_p=3u
xi2 mid out vdd vss inv
xc mid vss cap_cmim w=5u l=5u m=1
xr out rr vss rppd w=1u l=2u
xn2 in rr mid vss sg13_lv_nmos w=2u l=0.5u ng=2
.ends top
