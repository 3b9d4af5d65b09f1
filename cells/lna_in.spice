* ============================================================================
* lna_in.spice  common-emitter input pair with RC feedback
* ============================================================================

.subckt lna_in inp inn tp tn vref vdd vss

* ---------------------------------------------------------------- input coupling
XCip   inp  bp   cap_cmim w=57u  l=57u     ; 5 pF, 22 ohm at 1.45 GHz
XCin   inn  bn   cap_cmim w=57u  l=57u
XRip   inp  vss  vss rhigh w=0.5u l=6.7u   ; 20 kohm DC path for an open pad, 0.01 dB of noise
XRin   inn  vss  vss rhigh w=0.5u l=6.7u

* ---------------------------------------------------------------- base bias
* Reference diode in bias sits at vref with its base fed through 60 times
* this resistor, so the base-current drop cancels against beta.
XRbp   vref bp   vss rppd w=0.5u l=9.6u    ; 5 kohm, noise 0.1 dB against 50 ohm
XRbn   vref bn   vss rppd w=0.5u l=9.6u

* ---------------------------------------------------------------- shunt feedback
XRfp   tp   fp   vss rppd w=2u   l=3.2u    ; 450 ohm sets the 50 ohm match with gm near 30 mS
XRfn   tn   fn   vss rppd w=2u   l=3.2u
XCfp   fp   bp   cap_cmim w=36u  l=36u     ; 2 pF DC block
XCfn   fn   bn   cap_cmim w=36u  l=36u

* ---------------------------------------------------------------- positive side
* Six instances a side, each with its own emitter resistor, so that the kit's
* per-instance area mismatch averages (sigma about 2 % a side).
XQp1   tp   bp   ep1  vss npn13G2 Nx=2     ; 0.25 mA each, 1.5 mA a side
XQp2   tp   bp   ep2  vss npn13G2 Nx=2
XQp3   tp   bp   ep3  vss npn13G2 Nx=2
XQp4   tp   bp   ep4  vss npn13G2 Nx=2
XQp5   tp   bp   ep5  vss npn13G2 Nx=2
XQp6   tp   bp   ep6  vss npn13G2 Nx=2
XRep1  ep1  vss  vss rppd w=2u   l=0.42u   ; 89 ohm, 30 mS a side
XRep2  ep2  vss  vss rppd w=2u   l=0.42u
XRep3  ep3  vss  vss rppd w=2u   l=0.42u
XRep4  ep4  vss  vss rppd w=2u   l=0.42u
XRep5  ep5  vss  vss rppd w=2u   l=0.42u
XRep6  ep6  vss  vss rppd w=2u   l=0.42u

* ---------------------------------------------------------------- negative side
XQn1   tn   bn   en1  vss npn13G2 Nx=2
XQn2   tn   bn   en2  vss npn13G2 Nx=2
XQn3   tn   bn   en3  vss npn13G2 Nx=2
XQn4   tn   bn   en4  vss npn13G2 Nx=2
XQn5   tn   bn   en5  vss npn13G2 Nx=2
XQn6   tn   bn   en6  vss npn13G2 Nx=2
XRen1  en1  vss  vss rppd w=2u   l=0.42u
XRen2  en2  vss  vss rppd w=2u   l=0.42u
XRen3  en3  vss  vss rppd w=2u   l=0.42u
XRen4  en4  vss  vss rppd w=2u   l=0.42u
XRen5  en5  vss  vss rppd w=2u   l=0.42u
XRen6  en6  vss  vss rppd w=2u   l=0.42u

* ---------------------------------------------------------------- wire loads
XWbp   bp   vss  cparasitic c=20f
XWbn   bn   vss  cparasitic c=20f
.ends lna_in
