* ============================================================================
* capbank.spice  4-bit binary switched MIM bank and pad capacitor
* ============================================================================
* Bit k holds 2^k unit cells, each a MIM from tp, an NMOS switch and a MIM to
* tn. An off switch has its nodes pulled to vdd through the cell's resistors,
* which reverse-biases its junctions and lowers the off capacitance.

.subckt capbank tp tn c0 c1 c2 c3 vdd vss

* ---------------------------------------------------------------- gate drivers
XMg0p  gb0   c0    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMg0n  gb0   c0    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMh0p  g0    gb0   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMh0n  g0    gb0   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMg1p  gb1   c1    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMg1n  gb1   c1    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMh1p  g1    gb1   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMh1n  g1    gb1   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMg2p  gb2   c2    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMg2n  gb2   c2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMh2p  g2    gb2   vdd   vdd  sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMh2n  g2    gb2   vss   vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMg3p  gb3   c3    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMg3n  gb3   c3    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMh3p  g3    gb3   vdd   vdd  sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMh3n  g3    gb3   vss   vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* ---------------------------------------------------------------- bank
* bit 0
XU0_0   tp tn g0 gb0 vss capbank_unit
* bit 1
XU1_0   tp tn g1 gb1 vss capbank_unit
XU1_1   tp tn g1 gb1 vss capbank_unit
* bit 2
XU2_0   tp tn g2 gb2 vss capbank_unit
XU2_1   tp tn g2 gb2 vss capbank_unit
XU2_2   tp tn g2 gb2 vss capbank_unit
XU2_3   tp tn g2 gb2 vss capbank_unit
* bit 3
XU3_0   tp tn g3 gb3 vss capbank_unit
XU3_1   tp tn g3 gb3 vss capbank_unit
XU3_2   tp tn g3 gb3 vss capbank_unit
XU3_3   tp tn g3 gb3 vss capbank_unit
XU3_4   tp tn g3 gb3 vss capbank_unit
XU3_5   tp tn g3 gb3 vss capbank_unit
XU3_6   tp tn g3 gb3 vss capbank_unit
XU3_7   tp tn g3 gb3 vss capbank_unit

* ---------------------------------------------------------------- pad capacitor
* Differential, trimmed so that ccode 0 lands above 1.95 GHz at slow_cold.
XCpad  tp   tn   cap_cmim w=25.2u l=25.2u
.ends capbank

* ---------------------------------------------------------------- unit cell
.subckt capbank_unit tp tn g gb vss
XCa    tp   a    cap_cmim w=14.2u l=14.2u  ; 0.30 pF, one LSB of 0.28 pF a side after the off state
XCb    b    tn   cap_cmim w=14.2u l=14.2u
XMs    a     g     b     vss  sg13_lv_nmos w=30u l=0.13u ng=10 ad=8.7p as=8.7p pd=64.6u ps=64.6u   ; drawn bank keeps a Q over 18.5 at slow_hot
XRa    a    gb   vss rhigh w=0.5u l=34u    ; 100 kohm, far above the MIM's reactance
XRb    b    gb   vss rhigh w=0.5u l=34u
.ends capbank_unit
