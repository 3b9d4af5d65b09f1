* ============================================================================
* lna_out.spice  capacitive tap and 50 ohm output pair
* ============================================================================

.subckt lna_out tp tn outp outn vref vdd vss

* ---------------------------------------------------------------- tap
* Series and shunt MIMs divide the tank swing by about 1.4 into the bases,
* which takes the excess gain off after the tank and weakens the reverse path.
XCtp   tp   bp   cap_cmim w=16.3u l=16.3u  ; 0.40 pF series
XCtn   tn   bn   cap_cmim w=16.3u l=16.3u
XCsp   bp   vss  cap_cmim w=8.9u  l=8.9u   ; 0.12 pF shunt
XCsn   bn   vss  cap_cmim w=8.9u  l=8.9u 

* ---------------------------------------------------------------- base bias
XRbp   vref bp   vss rppd w=0.5u l=3.6u    ; 2 kohm, base drop cancelled in the reference
XRbn   vref bn   vss rppd w=0.5u l=3.6u

* ---------------------------------------------------------------- loads
XRlp   vdd  outp vss rppd w=10u  l=1.67u   ; 50 ohm back-termination
XRln   vdd  outn vss rppd w=10u  l=1.67u

* ---------------------------------------------------------------- positive side
* Nine instances a side keep the output pair's mismatch near 2 %.
XQp1   outn bp   ep1  vss npn13G2 Nx=1     ; 0.28 mA each, 2.5 mA a side
XQp2   outn bp   ep2  vss npn13G2 Nx=1
XQp3   outn bp   ep3  vss npn13G2 Nx=1
XQp4   outn bp   ep4  vss npn13G2 Nx=1
XQp5   outn bp   ep5  vss npn13G2 Nx=1
XQp6   outn bp   ep6  vss npn13G2 Nx=1
XQp7   outn bp   ep7  vss npn13G2 Nx=1
XQp8   outn bp   ep8  vss npn13G2 Nx=1
XQp9   outn bp   ep9  vss npn13G2 Nx=1
XRep1  ep1  vss  vss rppd w=3u   l=0.58u   ; 73 ohm, gm Re near 0.7
XRep2  ep2  vss  vss rppd w=3u   l=0.58u
XRep3  ep3  vss  vss rppd w=3u   l=0.58u
XRep4  ep4  vss  vss rppd w=3u   l=0.58u
XRep5  ep5  vss  vss rppd w=3u   l=0.58u
XRep6  ep6  vss  vss rppd w=3u   l=0.58u
XRep7  ep7  vss  vss rppd w=3u   l=0.58u
XRep8  ep8  vss  vss rppd w=3u   l=0.58u
XRep9  ep9  vss  vss rppd w=3u   l=0.58u

* ---------------------------------------------------------------- negative side
XQn1   outp bn   en1  vss npn13G2 Nx=1
XQn2   outp bn   en2  vss npn13G2 Nx=1
XQn3   outp bn   en3  vss npn13G2 Nx=1
XQn4   outp bn   en4  vss npn13G2 Nx=1
XQn5   outp bn   en5  vss npn13G2 Nx=1
XQn6   outp bn   en6  vss npn13G2 Nx=1
XQn7   outp bn   en7  vss npn13G2 Nx=1
XQn8   outp bn   en8  vss npn13G2 Nx=1
XQn9   outp bn   en9  vss npn13G2 Nx=1
XRen1  en1  vss  vss rppd w=3u   l=0.58u
XRen2  en2  vss  vss rppd w=3u   l=0.58u
XRen3  en3  vss  vss rppd w=3u   l=0.58u
XRen4  en4  vss  vss rppd w=3u   l=0.58u
XRen5  en5  vss  vss rppd w=3u   l=0.58u
XRen6  en6  vss  vss rppd w=3u   l=0.58u
XRen7  en7  vss  vss rppd w=3u   l=0.58u
XRen8  en8  vss  vss rppd w=3u   l=0.58u
XRen9  en9  vss  vss rppd w=3u   l=0.58u

* ---------------------------------------------------------------- wire loads
XWbp   bp   vss  cparasitic c=10f
XWbn   bn   vss  cparasitic c=10f
XWop   outp vss  cparasitic c=30f
XWon   outn vss  cparasitic c=30f
.ends lna_out
