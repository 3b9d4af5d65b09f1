* Two switch fingers whose drain and source taps hang from one bar each,
* and a dummy with every terminal on vss.
.subckt fingers d s g vss
X1 d__t0 g s__t0 vss sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.02p pd=3.38u ps=6.68u
X2 s__t1 g d__t1 vss sg13_lv_nmos w=3u l=0.13u ad=0.57p as=0.57p pd=3.38u ps=3.38u
X3 vss__t0 vss vss vss sg13_lv_nmos w=3u l=0.13u ad=0.57p as=0.57p pd=3.38u ps=3.38u
R1 d d__n0 0.1
R2 d__n0 d__t0 4.6
R3 d__n0 d__t1 4.6
R4 s s__n0 0.1
R5 s__n0 s__t0 4.2
R6 s__n0 s__t1 4.2
R7 vss vss__t0 3
C1 d s 5f
.ends fingers
