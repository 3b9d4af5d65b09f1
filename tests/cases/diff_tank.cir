diff_tank differential two-port bench
* ============================================================================
* diff_tank.cir  gm stage into a parallel RLC tank, known answer
* ============================================================================

.param gm=0.02 k=0.9 rin=60 rt=400 lt=1e-9 ct=8.8e-12

* ---------------------------------------------------------------- ports
V1  s1  0  dc 0 ac 0.5
V2  s2  0  dc 0 ac 0.5 180
V3  s3  0  dc 0 ac 0
V4  s4  0  dc 0 ac 0 180
R1  s1  p1 50
R2  s2  p2 50
R3  s3  p3 50
R4  s4  p4 50

* ---------------------------------------------------------------- input
Rin1  p1  0  {rin}
Rin2  p2  0  {rin}

* The n side drive is k times the p side one, for a known Scd21.
Gp  0   p3  p1 p2  {gm}
Gn  p4  0   p1 p2  {gm*k}

* ---------------------------------------------------------------- tank
Rt  p3  p4  {rt}
Lt  p3  p4  {lt}
Ct  p3  p4  {ct}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 601 1e9 2.5e9
wrdata ac_d1.dat v(p1) v(p2) v(p3) v(p4)
alter v1 acmag=0
alter v2 acmag=0
alter v3 acmag=0.5
alter v4 acmag=0.5
ac lin 601 1e9 2.5e9
wrdata ac_d2.dat v(p1) v(p2) v(p3) v(p4)
.endc
.end
