* ============================================================================
* qdac.spice  pair current DAC, pair reference and limiter bias
* ============================================================================
* The pair current is fixed + qcode + ccode units in normal mode and
* fixed + test + ccode units (a steeper ccode share) in test mode, because the
* tank loss and so the start current rise from ccode 0 to 15.

.subckt qdac gdac q0 q1 q2 q3 c0 c1 c2 c3 test testb vbq vbl vdd vss

* ---------------------------------------------------------------- test inverse
* Every steering gate falls fast and rises slowly, so a branch's switch into
* vbq always closes before its dump switch opens, and the reverse. A gap
* would let the copy's drain fly up to vdd and kick gdac.
XMtip   testb  test   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMtin   testb  test   vss    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMtdp   testd  testb  vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMtdn   testd  testb  vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ---------------------------------------------------------------- bit decoders
Xbit0   q0 c0 test testb qb0 qs0 cb0 cs0 tb0 ts0 vdd vss  qdac_bit
Xbit1   q1 c1 test testb qb1 qs1 cb1 cs1 tb1 ts1 vdd vss  qdac_bit
Xbit2   q2 c2 test testb qb2 qs2 cb2 cs2 tb2 ts2 vdd vss  qdac_bit
Xbit3   q3 c3 test testb qb3 qs3 cb3 cs3 tb3 ts3 vdd vss  qdac_bit

* ---------------------------------------------------------------- current branches
* Every branch flows all the time and is steered at its drain into vbq or
* the dump, so the load on gdac never changes and a code step or the test
* edge leaves it undisturbed. One unit (w=16u) carries 9.8 uA at tt into a
* reference that copies one pair side 1:1. Each switch drops under 20 mV.
XMsfix  dfix   gdac   vdd    vdd  sg13_lv_pmos w=16u l=0.5u ng=4 m=15 ad=3.48p as=3.48p pd=25.7u ps=25.7u   ; 15 units always on, the default code between gain when cold and noise when hot
XMofix  vbq    vss    dfix   vdd  sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u
XMsq0   dq0    gdac   vdd    vdd  sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.48p as=3.48p pd=25.7u ps=25.7u   ; qcode bit 0, 1 unit
XMoq0   vbq    qb0    dq0    vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMdq0   vss    qs0    dq0    vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMsq1   dq1    gdac   vdd    vdd  sg13_lv_pmos w=16u l=0.5u ng=4 m=2 ad=3.48p as=3.48p pd=25.7u ps=25.7u   ; qcode bit 1, 2 units
XMoq1   vbq    qb1    dq1    vdd  sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
XMdq1   vss    qs1    dq1    vdd  sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
XMsq2   dq2    gdac   vdd    vdd  sg13_lv_pmos w=16u l=0.5u ng=4 m=4 ad=3.48p as=3.48p pd=25.7u ps=25.7u   ; qcode bit 2, 4 units
XMoq2   vbq    qb2    dq2    vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.74u ps=25.74u
XMdq2   vss    qs2    dq2    vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.74u ps=25.74u
XMsq3   dq3    gdac   vdd    vdd  sg13_lv_pmos w=16u l=0.5u ng=4 m=8 ad=3.48p as=3.48p pd=25.7u ps=25.7u   ; qcode bit 3, 8 units
XMoq3   vbq    qb3    dq3    vdd  sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u
XMdq3   vss    qs3    dq3    vdd  sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u
XMsc0   dc0    gdac   vdd    vdd  sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.64p as=4.64p pd=34.3u ps=34.3u   ; ccode bit 0, 1.5 units in both modes
XMoc0   vbq    cb0    dc0    vdd  sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
XMdc0   vss    cs0    dc0    vdd  sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
XMsc1   dc1    gdac   vdd    vdd  sg13_lv_pmos w=24u l=0.5u ng=6 m=2 ad=4.64p as=4.64p pd=34.3u ps=34.3u   ; ccode bit 1, 3 units in both modes
XMoc1   vbq    cb1    dc1    vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.74u ps=25.74u
XMdc1   vss    cs1    dc1    vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.74u ps=25.74u
XMsc2   dc2    gdac   vdd    vdd  sg13_lv_pmos w=24u l=0.5u ng=6 m=4 ad=4.64p as=4.64p pd=34.3u ps=34.3u   ; ccode bit 2, 6 units in both modes
XMoc2   vbq    cb2    dc2    vdd  sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u
XMdc2   vss    cs2    dc2    vdd  sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u
XMsc3   dc3    gdac   vdd    vdd  sg13_lv_pmos w=24u l=0.5u ng=6 m=8 ad=4.64p as=4.64p pd=34.3u ps=34.3u   ; ccode bit 3, 12 units in both modes
XMoc3   vbq    cb3    dc3    vdd  sg13_lv_pmos w=64u l=0.13u ng=16 ad=10.44p as=10.44p pd=77.22u ps=77.22u
XMdc3   vss    cs3    dc3    vdd  sg13_lv_pmos w=64u l=0.13u ng=16 ad=10.44p as=10.44p pd=77.22u ps=77.22u
XMst0   dt0    gdac   vdd    vdd  sg13_lv_pmos w=96u l=0.5u ng=24 ad=13.9p as=13.9p pd=102.6u ps=102.6u   ; ccode bit 0, 6 more units in test mode
XMot0   vbq    tb0    dt0    vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.74u ps=25.74u
XMdt0   vss    ts0    dt0    vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.74u ps=25.74u
XMst1   dt1    gdac   vdd    vdd  sg13_lv_pmos w=96u l=0.5u ng=24 m=2 ad=13.9p as=13.9p pd=102.6u ps=102.6u   ; ccode bit 1, 12 more units in test mode
XMot1   vbq    tb1    dt1    vdd  sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u
XMdt1   vss    ts1    dt1    vdd  sg13_lv_pmos w=32u l=0.13u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u
XMst2   dt2    gdac   vdd    vdd  sg13_lv_pmos w=96u l=0.5u ng=24 m=4 ad=13.9p as=13.9p pd=102.6u ps=102.6u   ; ccode bit 2, 24 more units in test mode
XMot2   vbq    tb2    dt2    vdd  sg13_lv_pmos w=64u l=0.13u ng=16 ad=10.44p as=10.44p pd=77.22u ps=77.22u
XMdt2   vss    ts2    dt2    vdd  sg13_lv_pmos w=64u l=0.13u ng=16 ad=10.44p as=10.44p pd=77.22u ps=77.22u
XMst3   dt3    gdac   vdd    vdd  sg13_lv_pmos w=96u l=0.5u ng=24 m=8 ad=13.9p as=13.9p pd=102.6u ps=102.6u   ; ccode bit 3, 48 more units in test mode
XMot3   vbq    tb3    dt3    vdd  sg13_lv_pmos w=128u l=0.13u ng=32 ad=19.72p as=19.72p pd=145.86u ps=145.86u
XMdt3   vss    ts3    dt3    vdd  sg13_lv_pmos w=128u l=0.13u ng=32 ad=19.72p as=19.72p pd=145.86u ps=145.86u
XMstest dtest  gdac   vdd    vdd  sg13_lv_pmos w=16u l=0.5u ng=4 m=66 ad=3.48p as=3.48p pd=25.7u ps=25.7u   ; 66 units, past the start current at slow_cold ccode 0 with the fixed 15
XMotest vbq    testb  dtest  vdd  sg13_lv_pmos w=160u l=0.13u ng=40 ad=24.36p as=24.36p pd=180.18u ps=180.18u
XMdtest vss    testd  dtest  vdd  sg13_lv_pmos w=160u l=0.13u ng=40 ad=24.36p as=24.36p pd=180.18u ps=180.18u

* ---------------------------------------------------------------- pair reference
* Four separate instances, a copy of one pair side with its feed, so that
* the pair-to-reference ratio carries the mismatch of four draws and beta
* cancels in both modes.
XQr1    vbq    br     vss    vss  npn13G2 Nx=1
XQr2    vbq    br     vss    vss  npn13G2 Nx=1
XQr3    vbq    br     vss    vss  npn13G2 Nx=1
XQr4    vbq    br     vss    vss  npn13G2 Nx=1
XRr     vbq    br     vss rppd w=0.5u l=391u      ; 201 kohm, as a pair side's feed
XRrt    frt    br     vss rppd w=0.5u l=55u       ; 28 kohm, test mode only
XMrt    frt    testb  vbq    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCr     vbq    vss    cap_cmim w=20u l=20u        ; 0.6 pF holds vbq against the pair's swing

* ---------------------------------------------------------------- limiter bias
* vbl is a fixed share of a diode's Vbe at 98 uA, so the limiter idles 60 to
* 90 mV below that diode. The share shrinks the limiter's idle current when
* cold and grows it when hot, which holds the swing near 180 mV where a PTAT
* idle current alone would move it with Vt. ccode bits 2 and 3 raise the
* share, because the test current's ccode slope, sized for the lossy bank
* at slow_cold, overdrives the high codes elsewhere. The branch is steered
* like the others and vbl is held at ground in normal mode.
XMsl    dlim   gdac   vdd    vdd  sg13_lv_pmos w=16u l=0.5u ng=4 m=10 ad=3.48p as=3.48p pd=25.7u ps=25.7u   ; 10 units
XMol    vlr    testb  dlim   vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.7u ps=25.7u
XMdl    vss    testd  dlim   vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.7u ps=25.7u
XMgl    vlr    testb  vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XQl     vlr    vlr    vss    vss  npn13G2 Nx=1
XRla    vlr    vl1    vss rppd w=0.5u l=7.1u      ; 3.7 kohm
XRlb    vl1    vl2    vss rppd w=0.5u l=3.9u      ; 2 kohm, shorted from ccode 8
XRlc    vl2    vbl    vss rppd w=0.5u l=3.3u      ; 1.7 kohm, shorted from ccode 4
XRld    vbl    vss    vss rppd w=0.5u l=141u      ; 71.6 kohm, vbl at 0.906 of vlr at ccode 0 and 0.951 from ccode 12
XMlb    vl1    cb3    vl2    vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMlc    vl2    cb2    vbl    vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends qdac

* ---------------------------------------------------------------- bit decoder
* qb low steers the qcode branch into vbq, normal mode only. cb low steers
* the ccode branch in both modes. tb low steers the extra ccode share in
* test mode. The s outputs drive the matching dump switches.
.subckt qdac_bit q c test testb qb qs cb cs tb ts vdd vss
XMqpa   qb     q      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqpb   qb     testb  vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqna   qb     q      xq     vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMqnb   xq     testb  vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMqip   qs     qb     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMqin   qs     qb     vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMcip   cb     c      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcin   cb     c      vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMcjp   cs     cb     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMcjn   cs     cb     vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMtpa   tb     c      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMtpb   tb     test   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMtna   tb     c      xt     vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMtnb   xt     test   vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMtip   ts     tb     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMtin   ts     tb     vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends qdac_bit
