* A small two-level circuit for the graph comparison: an inverter cell
* used twice with a parameter, a MIM and an rppd. graph_b.sp is the same
* circuit with every instance and internal net renamed and the lines in
* another order; graph_c.sp swaps drain and source of one device.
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
xn2 rr in mid vss sg13_lv_nmos w=2u l=0.5u ng=2
.ends top
