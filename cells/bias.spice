* ============================================================================
* bias.spice  reference mirror and stage reference diodes
* ============================================================================

.subckt bias iref vref_in vref_out gdac vdd vss

* ---------------------------------------------------------------- input mirror
* Stage mirrors share this gate line. The DAC gets its own line through an
* NMOS copy, so DAC steering never disturbs the stage currents.
XM0    iref   iref   vdd    vdd  sg13_lv_pmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u   ; 20 uA at W/L 20 leaves 0.2 V for the copies when cold

* ---------------------------------------------------------------- input stage reference
* Flows in both modes, so lna_in's bases stay biased while test opens its
* emitters. The always-on switch copies lna_in's emitter switch at 1/120 of
* its width, as the reference carries 1/120 of the stage current.
XMin   vref_in iref  vdd    vdd  sg13_lv_pmos w=15.1u l=0.5u ng=4 ad=4.38p as=4.38p pd=30.8u ps=30.8u   ; 25 uA, a tenth of one lna_in instance of the same area
XQin   vref_in bin  ein  vss npn13G2 Nx=2
XRein  ein    sin    vss rppd w=0.5u l=6.22u   ; 3.3 kohm, drops Vt ln 10 more than a stage emitter
XMsin  sin    vdd    vss    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRbin  vref_in bin   vss rhigh w=0.5u l=101u   ; 300 kohm, 60 times the base feed, beta cancels
XCin   vref_in vss   cap_cmim w=36u l=36u      ; 2 pF decoupling

* ---------------------------------------------------------------- output stage reference
XMout  vref_out iref vdd    vdd  sg13_lv_pmos w=16.5u l=0.5u ng=3 ad=4.79p as=4.79p pd=33.6u ps=33.6u   ; 28 uA, a tenth of one lna_out instance
XQout  vref_out bout eout vss npn13G2 Nx=1
XReout eout   vss    vss rppd w=0.5u l=5.93u   ; 3.2 kohm, drops Vt ln 10 more than a stage emitter
XRbout vref_out bout vss rhigh w=0.5u l=61u    ; 180 kohm, 90 times the base feed, beta cancels
XCout  vref_out vss  cap_cmim w=36u l=36u      ; 2 pF decoupling

* ---------------------------------------------------------------- DAC gate line
XMd1   dn     iref   vdd    vdd  sg13_lv_pmos w=4.9u l=0.5u ad=1.42p as=1.42p pd=10.4u ps=10.4u   ; 9.8 uA, four DAC units
XMd2   dn     dn     vss    vss  sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMd3   gdac   dn     vss    vss  sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMd4   gdac   gdac   vdd    vdd  sg13_lv_pmos w=4u l=0.5u m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; four DAC units
.ends bias
