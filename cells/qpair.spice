* ============================================================================
* qpair.spice  capacitively cross-coupled Q-enhancement pair
* ============================================================================
* Emitters are grounded because a base at the supply leaves no room for a
* tail when cold at 1.08 V. The bias comes through the bases from vbq.

.subckt qpair tp tn vbq vss

* ---------------------------------------------------------------- cross coupling
* A coupling ratio near 0.5 keeps the base node's time constant under the
* tank envelope's, which stops the test-mode oscillation from running in bursts.
XCcp   tn   bp   cap_cmim w=4.1u l=4.1u    ; 25 fF against about 25 fF at the bases
XCcn   tp   bn   cap_cmim w=4.1u l=4.1u

* ---------------------------------------------------------------- base feed
* The drop across the feed compresses the large-signal gain, so the test-mode
* swing limits itself and an oscillation dies when the current falls.
XRbp   vbq  bp   vss rhigh w=0.5u l=27.2u  ; 81 kohm, about Vt at Q code 15, 3 Vt in test mode
XRbn   vbq  bn   vss rhigh w=0.5u l=27.2u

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

* ---------------------------------------------------------------- wire loads
XWbp   bp   vss  cparasitic c=10f
XWbn   bn   vss  cparasitic c=10f
.ends qpair
