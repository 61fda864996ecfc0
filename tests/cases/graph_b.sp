* graph_a.sp with other instance and net names, lines reordered
.param wn=1e-6
.subckt cell a y vdd vss
.param w_p=2u
xp y a vdd vdd sg13_lv_pmos w={w_p} l=130n ng=1 m=1
xn y a vss vss sg13_lv_nmos w={wn} l=130n ng=1
.ends cell
.subckt top in out vdd vss
xk q9 in mm vss sg13_lv_nmos w=2u l=0.5u ng=2
xr1 out q9 vss rppd w=1u l=2u b=0
xsecond mm out vdd vss cell
xfirst in mm vdd vss cell w_p=3u
xcap mm vss cap_cmim w=5u l=5u
.ends top
