* ============================================================================
* qpair.spice  cross-coupled Q-enhancement pair and test-mode limiter
* ============================================================================
* Emitters are grounded because a base at the supply leaves no room for a
* tail when cold at 1.08 V. The bias comes through the bases from vbq.

.subckt qpair tp tn vbq vbl testb vdd vss

* ---------------------------------------------------------------- cross coupling
* A coupling ratio near 0.5 keeps the base node's time constant under the
* tank envelope's, which stops the test-mode oscillation from running in bursts.
XCcp   tn   bp   cap_cmim w=4.1u l=4.1u    ; 25 fF against about 25 fF at the bases
XCcn   tp   bn   cap_cmim w=4.1u l=4.1u

* ---------------------------------------------------------------- base feed
* Normal mode feeds each side through 2 r_pi at Q code 15 and fast_hot, so
* the large-signal gain falls with swing and an oscillation dies once test
* falls. Test mode puts 28 kohm in parallel, which keeps the feed's drop near
* 40 mV at slow_cold ccode 15 and still lets the pair compress with swing. rppd, because rhigh's
* temperature slope would double the drop when cold.
XRbp   vbq  bp   vss rppd w=0.5u l=391u    ; 201 kohm
XRbn   vbq  bn   vss rppd w=0.5u l=391u
XRtp   ftp  bp   vss rppd w=0.5u l=55u     ; 28 kohm, test mode only
XRtn   ftn  bn   vss rppd w=0.5u l=55u
XMtp   ftp  testb vbq vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMtn   ftn  testb vbq vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ---------------------------------------------------------------- positive side
XQp1   tp   bp   vss  vss npn13G2 Nx=1     ; four separate instances against mismatch
XQp2   tp   bp   vss  vss npn13G2 Nx=1
XQp3   tp   bp   vss  vss npn13G2 Nx=1
XQp4   tp   bp   vss  vss npn13G2 Nx=1

* ---------------------------------------------------------------- negative side
XQn1   tn   bn   vss  vss npn13G2 Nx=1
XQn2   tn   bn   vss  vss npn13G2 Nx=1
XQn3   tn   bn   vss  vss npn13G2 Nx=1
XQn4   tn   bn   vss  vss npn13G2 Nx=1

* ---------------------------------------------------------------- swing limiter
* Each side's own swing reaches its limiter base at a ratio near 0.9, so the
* loss it adds grows e-fold every 30 mV of swing against 55 mV for the pair's
* gain. That holds the test swing within each cycle. vbl sits near cut-off
* in test mode and at ground otherwise.
XClp   tp   lp   cap_cmim w=11.5u l=11.5u  ; 200 fF, so the ratio holds while the base stores charge at the peaks
XCln   tn   ln   cap_cmim w=11.5u l=11.5u
XRlp   vbl  lp   vss rppd w=0.5u l=9.8u    ; 5 kohm, ten times the coupling's reactance and a 1 ns settling
XRln   vbl  ln   vss rppd w=0.5u l=9.8u
XQlp1  tp   lp   vss  vss npn13G2 Nx=1
XQlp2  tp   lp   vss  vss npn13G2 Nx=1
XQln1  tn   ln   vss  vss npn13G2 Nx=1
XQln2  tn   ln   vss  vss npn13G2 Nx=1
.ends qpair
