* ============================================================================
* bias.spice  reference mirror and stage reference diodes
* ============================================================================

.subckt bias iref vref_in vref_out gdac vdd vss

* ---------------------------------------------------------------- input mirror
* Stage mirrors share this gate line. The DAC gets its own line through an
* NMOS copy, so DAC steering never disturbs the stage currents.
XM0    iref   iref   vdd    vdd  sg13_lv_pmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u   ; 20 uA at W/L 20 leaves 0.2 V for the copies when cold

* ---------------------------------------------------------------- input stage reference
* A copy of one lna_in instance at that instance's current, with its emitter
* resistor and a share of its switch. lna_in's base current is drawn from
* vref_in, and a diode at a tenth of an instance's current lost a quarter of
* its current to it when hot with wcs HBTs. The copy loses about 4 %, and its
* Vbe and internal resistances track the stage's over every corner. Flows in
* both modes, so lna_in's bases stay biased while test opens its emitters.
XMin   vref_in iref  vdd    vdd  sg13_lv_pmos w=150u l=0.5u ng=30 ad=43.5p as=43.5p pd=300.6u ps=300.6u   ; 0.3 mA, 15 times the input
XQin1  vref_in bin   ein    vss  npn13G2 Nx=1  ; four draws stand for one Nx=4 instance
XQin2  vref_in bin   ein    vss  npn13G2 Nx=1
XQin3  vref_in bin   ein    vss  npn13G2 Nx=1
XQin4  vref_in bin   ein    vss  npn13G2 Nx=1
XRein  ein    sin    vss rppd w=2u   l=0.42u   ; 89 ohm, as a stage emitter
XMsin  sin    vdd    vss    vss  sg13_lv_nmos w=20u l=0.13u ng=2 ad=5.8p as=5.8p pd=40.6u ps=40.6u   ; 1/12 of lna_in's emitter switch
XRbin  vref_in bin   vss rppd w=0.5u l=59u     ; 30 kohm, six times a stage side's feed, beta cancels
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
