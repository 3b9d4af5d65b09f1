* ============================================================================
* lna_in.spice  common-emitter input pair with RC feedback
* ============================================================================

.subckt lna_in inp inn tp tn vref test vdd vss

* ---------------------------------------------------------------- input coupling
XCip   inp  bp   cap_cmim w=57u  l=57u     ; 5 pF, 22 ohm at 1.45 GHz
XCin   inn  bn   cap_cmim w=57u  l=57u
XRip   inp  vss  vss rhigh w=0.5u l=6.7u   ; 20 kohm DC path for an open pad, 0.01 dB of noise
XRin   inn  vss  vss rhigh w=0.5u l=6.7u

* ---------------------------------------------------------------- base bias
* The reference in bias copies one instance with its base fed through six
* times this resistor, so the base-current drop cancels against beta.
XRbp   vref bp   vss rppd w=0.5u l=9.6u    ; 5 kohm, noise 0.1 dB against 50 ohm
XRbn   vref bn   vss rppd w=0.5u l=9.6u

* ---------------------------------------------------------------- test-mode base short
* With the stage off, the collector-base capacitance into a 5 kohm base feed
* would still load the tank by about 0.5 mS a side, and by less when the RF
* input is terminated. Test ties the bases to vref, which is decoupled.
XMbp   bp   testb vref vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMbn   bn   testb vref vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* ---------------------------------------------------------------- shunt feedback
* Test opens the feedback path at the tank, so the tank's test-mode loading
* does not depend on how the RF input is terminated. The switch sits at the
* collector's DC level (vdd), where a PMOS is fully on from a grounded gate.
XMfp   tp   test xp   vdd  sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.7u ps=25.7u   ; 100 ohm on, folded into the 450 ohm
XMfn   tn   test xn   vdd  sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.48p as=3.48p pd=25.7u ps=25.7u
XRfp   xp   fp   vss rppd w=2u   l=2.4u    ; 345 ohm, 450 ohm with the switch sets the 50 ohm match with gm near 33 mS
XRfn   xn   fn   vss rppd w=2u   l=2.4u
XCfp   fp   bp   cap_cmim w=36u  l=36u     ; 2 pF DC block
XCfn   fn   bn   cap_cmim w=36u  l=36u

* ---------------------------------------------------------------- positive side
* Six instances a side, each with its own emitter resistor, so that the kit's
* per-instance area mismatch averages (sigma about 2 % a side). Nx=4 halves
* the base and emitter resistance of Nx=2, which set much of the noise figure
* when hot with wcs HBTs.
XQp1   tp   bp   ep1  vss npn13G2 Nx=4     ; 0.3 mA each, 1.8 mA a side
XQp2   tp   bp   ep2  vss npn13G2 Nx=4
XQp3   tp   bp   ep3  vss npn13G2 Nx=4
XQp4   tp   bp   ep4  vss npn13G2 Nx=4
XQp5   tp   bp   ep5  vss npn13G2 Nx=4
XQp6   tp   bp   ep6  vss npn13G2 Nx=4
XRep1  ep1  es   vss rppd w=2u   l=0.42u   ; 89 ohm, 33 mS a side
XRep2  ep2  es   vss rppd w=2u   l=0.42u
XRep3  ep3  es   vss rppd w=2u   l=0.42u
XRep4  ep4  es   vss rppd w=2u   l=0.42u
XRep5  ep5  es   vss rppd w=2u   l=0.42u
XRep6  ep6  es   vss rppd w=2u   l=0.42u

* ---------------------------------------------------------------- negative side
XQn1   tn   bn   en1  vss npn13G2 Nx=4
XQn2   tn   bn   en2  vss npn13G2 Nx=4
XQn3   tn   bn   en3  vss npn13G2 Nx=4
XQn4   tn   bn   en4  vss npn13G2 Nx=4
XQn5   tn   bn   en5  vss npn13G2 Nx=4
XQn6   tn   bn   en6  vss npn13G2 Nx=4
XRen1  en1  es   vss rppd w=2u   l=0.42u
XRen2  en2  es   vss rppd w=2u   l=0.42u
XRen3  en3  es   vss rppd w=2u   l=0.42u
XRen4  en4  es   vss rppd w=2u   l=0.42u
XRen5  en5  es   vss rppd w=2u   l=0.42u
XRen6  en6  es   vss rppd w=2u   l=0.42u

* ---------------------------------------------------------------- emitter switch
* Test turns the stage off at its common emitter node and leaves the bases
* biased, so the gain is back within nanoseconds when test falls. The node is
* a differential virtual ground, so the switch adds only common-mode
* degeneration. bias carries a 1/12 copy of it in its reference.
XMtsp  testb test   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMtsn  testb test   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMes   es   testb  vss    vss  sg13_lv_nmos w=240u l=0.13u ng=24 ad=34.8p as=34.8p pd=258u ps=258u   ; about 3 ohm, 11 mV at 3.6 mA

* ---------------------------------------------------------------- wire loads
XWbp   bp   vss  cparasitic c=20f
XWbn   bn   vss  cparasitic c=20f
.ends lna_in
