* ============================================================================
* qdac.spice  pair current DAC with ccode tracking and test branch
* ============================================================================
* The pair current is fixed + qcode + ccode units in normal mode and
* fixed + test + ccode units (a steeper ccode share) in test mode, because the
* tank loss and so the start current rise from ccode 0 to 15.

.subckt qdac gdac q0 q1 q2 q3 c0 c1 c2 c3 test vbq vdd vss

* ---------------------------------------------------------------- code logic
XMtip   testb  test   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMtin   testb  test   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* bit 0
XMq0pa  qb0    q0     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq0pb  qb0    testb  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq0na  qb0    q0     xq0   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq0nb  xq0    testb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqi0p  qs0    qb0    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqi0n  qs0    qb0    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMci0p  cb0    c0     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMci0n  cb0    c0     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcj0p  cs0    cb0    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcj0n  cs0    cb0    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt0pa  tb0    c0     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt0pb  tb0    test   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt0na  tb0    c0     xt0   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt0nb  xt0    test   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMti0p  ts0    tb0    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMti0n  ts0    tb0    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* bit 1
XMq1pa  qb1    q1     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq1pb  qb1    testb  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq1na  qb1    q1     xq1   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq1nb  xq1    testb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqi1p  qs1    qb1    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqi1n  qs1    qb1    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMci1p  cb1    c1     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMci1n  cb1    c1     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcj1p  cs1    cb1    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcj1n  cs1    cb1    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt1pa  tb1    c1     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt1pb  tb1    test   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt1na  tb1    c1     xt1   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt1nb  xt1    test   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMti1p  ts1    tb1    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMti1n  ts1    tb1    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* bit 2
XMq2pa  qb2    q2     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq2pb  qb2    testb  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq2na  qb2    q2     xq2   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq2nb  xq2    testb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqi2p  qs2    qb2    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqi2n  qs2    qb2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMci2p  cb2    c2     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMci2n  cb2    c2     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcj2p  cs2    cb2    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcj2n  cs2    cb2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt2pa  tb2    c2     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt2pb  tb2    test   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt2na  tb2    c2     xt2   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt2nb  xt2    test   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMti2p  ts2    tb2    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMti2n  ts2    tb2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* bit 3
XMq3pa  qb3    q3     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq3pb  qb3    testb  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq3na  qb3    q3     xq3   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMq3nb  xq3    testb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqi3p  qs3    qb3    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqi3n  qs3    qb3    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMci3p  cb3    c3     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMci3n  cb3    c3     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcj3p  cs3    cb3    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcj3n  cs3    cb3    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt3pa  tb3    c3     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt3pb  tb3    test   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt3na  tb3    c3     xt3   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMt3nb  xt3    test   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMti3p  ts3    tb3    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMti3n  ts3    tb3    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---------------------------------------------------------------- current branches
* Every branch flows all the time and is steered at its drain into vbq or
* the dump, so the load on gdac never changes and a code step or the test
* edge leaves it undisturbed. One unit (w=4u) is a quarter of the pair's
* unit a side. W/L of 8 a unit keeps the copies saturated with 0.1 V left
* above vbq at slow_cold in test mode.
XMsfix  dfix   gdac   vdd   vdd  sg13_lv_pmos w=4u l=0.5u m=11 ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; 11 units always on
XMofix  vbq    vss    dfix  vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsq0   dq0    gdac   vdd   vdd  sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; qcode bit 0, 1 unit
XMoq0   vbq    qb0    dq0   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMdq0   vss    qs0    dq0   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsq1   dq1    gdac   vdd   vdd  sg13_lv_pmos w=4u l=0.5u m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; qcode bit 1, 2 units
XMoq1   vbq    qb1    dq1   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMdq1   vss    qs1    dq1   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsq2   dq2    gdac   vdd   vdd  sg13_lv_pmos w=4u l=0.5u m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; qcode bit 2, 4 units
XMoq2   vbq    qb2    dq2   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMdq2   vss    qs2    dq2   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsq3   dq3    gdac   vdd   vdd  sg13_lv_pmos w=4u l=0.5u m=8 ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; qcode bit 3, 8 units
XMoq3   vbq    qb3    dq3   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMdq3   vss    qs3    dq3   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsc0   dc0    gdac   vdd   vdd  sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.74p as=1.74p pd=13.2u ps=13.2u   ; ccode bit 0, 1.5 units in both modes
XMoc0   vbq    cb0    dc0   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMdc0   vss    cs0    dc0   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsc1   dc1    gdac   vdd   vdd  sg13_lv_pmos w=6u l=0.5u ng=2 m=2 ad=1.74p as=1.74p pd=13.2u ps=13.2u   ; ccode bit 1, 3 units in both modes
XMoc1   vbq    cb1    dc1   vdd  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMdc1   vss    cs1    dc1   vdd  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMsc2   dc2    gdac   vdd   vdd  sg13_lv_pmos w=6u l=0.5u ng=2 m=4 ad=1.74p as=1.74p pd=13.2u ps=13.2u   ; ccode bit 2, 6 units in both modes
XMoc2   vbq    cb2    dc2   vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMdc2   vss    cs2    dc2   vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMsc3   dc3    gdac   vdd   vdd  sg13_lv_pmos w=6u l=0.5u ng=2 m=8 ad=1.74p as=1.74p pd=13.2u ps=13.2u   ; ccode bit 3, 12 units in both modes
XMoc3   vbq    cb3    dc3   vdd  sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
XMdc3   vss    cs3    dc3   vdd  sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
XMst0   dt0    gdac   vdd   vdd  sg13_lv_pmos w=9u l=0.5u ng=2 ad=2.61p as=2.61p pd=19.2u ps=19.2u   ; ccode bit 0, 2.25 more units in test mode
XMot0   vbq    tb0    dt0   vdd  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMdt0   vss    ts0    dt0   vdd  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMst1   dt1    gdac   vdd   vdd  sg13_lv_pmos w=9u l=0.5u ng=2 m=2 ad=2.61p as=2.61p pd=19.2u ps=19.2u   ; ccode bit 1, 4.5 more units in test mode
XMot1   vbq    tb1    dt1   vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMdt1   vss    ts1    dt1   vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMst2   dt2    gdac   vdd   vdd  sg13_lv_pmos w=9u l=0.5u ng=2 m=4 ad=2.61p as=2.61p pd=19.2u ps=19.2u   ; ccode bit 2, 9 more units in test mode
XMot2   vbq    tb2    dt2   vdd  sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
XMdt2   vss    ts2    dt2   vdd  sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
XMst3   dt3    gdac   vdd   vdd  sg13_lv_pmos w=9u l=0.5u ng=2 m=8 ad=2.61p as=2.61p pd=19.2u ps=19.2u   ; ccode bit 3, 18 more units in test mode
XMot3   vbq    tb3    dt3   vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=4.64p as=4.64p pd=34.3u ps=34.3u
XMdt3   vss    ts3    dt3   vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=4.64p as=4.64p pd=34.3u ps=34.3u
XMstest dtest  gdac   vdd   vdd  sg13_lv_pmos w=4u l=0.5u m=57 ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; 57 units, 1.7 I_start with the fixed eleven at ccode 0
XMotest vbq    testb  dtest vdd  sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=42.3u ps=42.3u
XMdtest vss    test   dtest vdd  sg13_lv_pmos w=20u l=0.13u ng=4 ad=5.8p as=5.8p pd=42.3u ps=42.3u

* ---------------------------------------------------------------- reference diode
* The base is fed through four times the pair's feed resistor, since a pair
* side has four instances of this device, so beta cancels in the copy.
XQr     vbq    br     vss   vss  npn13G2 Nx=1
XRr     vbq    br     vss rhigh w=0.5u l=109u      ; 324 kohm, four times the pair's base feed
XCr     vbq    vss    cap_cmim w=20u l=20u        ; 0.6 pF holds vbq against the pair's swing
.ends qdac
