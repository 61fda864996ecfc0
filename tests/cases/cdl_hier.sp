* Input of the CDL writer's test (signoff-cdl-2): two levels of
* hierarchy, a parameter set by an instance, rppd with its body, m on a
* MOS and on a MIM cap, an antenna diode (anode first) inside a leaf.
.subckt leaf a b sub
.param rw=0.5u
xr a mid sub rppd w={rw} l={20*rw}
xc mid b cap_cmim w=3u l=3u m=2
xd sub mid dantenna w=0.78u l=0.78u
.ends leaf
.subckt top in out vss
.param wn=1u
xl1 in x vss leaf rw=1u
xm x in vss vss sg13_lv_nmos w={3*wn} l=0.13u ng=3 m=2
xl2 x out vss leaf
.ends top
