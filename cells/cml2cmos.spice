* ============================================================================
* cml2cmos.spice  AC-coupled CML-to-CMOS converter, gated by test
* ============================================================================

* With test low every footer is off, the loads hold all stage outputs at vddd
* and the inverters keep clk low, so no node floats and only leakage flows.
.subckt cml2cmos inp inn test clk vddd vss

* ------------------------------------------------------------- test inverse
xtest_inv_n   test_n    test      vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u  $ minimum, drives gates only
xtest_inv_p   test_n    test      vddd        vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ twice the NMOS

* ------------------------------------------------------------- bias replica
xreplica_r1   vddd      bias_mid  vss         rppd  w=1u    l=15u                                                                   $ two load units in series, so the
xreplica_r2   bias_mid  bias      vss         rppd  w=1u    l=15u                                                                   $ replica carries half a side
xreplica      bias      bias      bias_src    vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u  $ one finger of a side device
xbias_filter  bias      vss       cap_cmim    w=15u  l=15u                                                                          $ 340 fF, keeps stage signals off bias
xreplica_off  bias_src  test      vss         vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u  $ a quarter of a stage footer

* ----------------------------------------------------------- input coupling
* The readout adds about 18 fF to each of outp and outn in normal mode: the
* coupling cap in series with the first gate node, plus 5 fF of wiring.
xcouple1_p    gate1_p   inp       cap_cmim    w=10u  l=10u         $ 150 fF, bottom plate on the driven side
xcouple1_n    gate1_n   inn       cap_cmim    w=10u  l=10u         $ 150 fF, bottom plate on the driven side
xbias1_p      bias      gate1_p   vss         rppd  w=0.5u  l=30u  $ 16 kohm, high-pass corner near 100 MHz
xbias1_n      bias      gate1_n   vss         rppd  w=0.5u  l=30u  $ 16 kohm, high-pass corner near 100 MHz
xwire_inp     inp       vss       cparasitic  c=5f                 $ route from the output stage
xwire_inn     inn       vss       cparasitic  c=5f                 $ route from the output stage
xwire_g1p     gate1_p   vss       cparasitic  c=5f                 $ gate wiring
xwire_g1n     gate1_n   vss       cparasitic  c=5f                 $ gate wiring

* ------------------------------------------------------------------ stage 1
xload1_p      vddd      out1_p    vss         rppd  w=1u    l=15u                                                                    $ output rests at bias, caps hold no charge
xload1_n      vddd      out1_n    vss         rppd  w=1u    l=15u                                                                    $ output rests at bias, caps hold no charge
xamp1_p       out1_p    gate1_p   source1     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xamp1_n       out1_n    gate1_n   source1     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xfoot1        source1   test      vss         vss   sg13_lv_nmos  w=12u   l=0.13u  ng=3  ad=3.48p   as=3.48p   pd=24.58u  ps=24.58u  $ switch, about 30 mV drop
xwire_o1p     out1_p    vss       cparasitic  c=5f                                                                                   $ output wiring
xwire_o1n     out1_n    vss       cparasitic  c=5f                                                                                   $ output wiring

* ------------------------------------------------------------------ stage 2
* Each stage is AC-coupled because a DC-coupled chain amplifies its own
* offsets into saturation. The couplings settle within about 30 ns of test
* rising, so clk is not regular before then.
xcouple2_p    gate2_p   out1_p    cap_cmim    w=10u  l=10u                                                                           $ 150 fF, most of the swing reaches the gate
xcouple2_n    gate2_n   out1_n    cap_cmim    w=10u  l=10u                                                                           $ 150 fF, most of the swing reaches the gate
xbias2_p      bias      gate2_p   vss         rppd  w=0.5u  l=30u                                                                    $ 16 kohm, high-pass corner near 100 MHz
xbias2_n      bias      gate2_n   vss         rppd  w=0.5u  l=30u                                                                    $ 16 kohm, high-pass corner near 100 MHz
xwire_g2p     gate2_p   vss       cparasitic  c=5f                                                                                   $ gate wiring
xwire_g2n     gate2_n   vss       cparasitic  c=5f                                                                                   $ gate wiring
xload2_p      vddd      out2_p    vss         rppd  w=1u    l=15u                                                                    $ output rests at bias, caps hold no charge
xload2_n      vddd      out2_n    vss         rppd  w=1u    l=15u                                                                    $ output rests at bias, caps hold no charge
xamp2_p       out2_p    gate2_p   source2     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xamp2_n       out2_n    gate2_n   source2     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xfoot2        source2   test      vss         vss   sg13_lv_nmos  w=12u   l=0.13u  ng=3  ad=3.48p   as=3.48p   pd=24.58u  ps=24.58u  $ switch, about 30 mV drop
xwire_o2p     out2_p    vss       cparasitic  c=5f                                                                                   $ output wiring
xwire_o2n     out2_n    vss       cparasitic  c=5f                                                                                   $ output wiring

* ------------------------------------------------------------------ stage 3
xcouple3_p    gate3_p   out2_p    cap_cmim    w=10u  l=10u                                                                           $ 150 fF, most of the swing reaches the gate
xcouple3_n    gate3_n   out2_n    cap_cmim    w=10u  l=10u                                                                           $ 150 fF, most of the swing reaches the gate
xbias3_p      bias      gate3_p   vss         rppd  w=0.5u  l=30u                                                                    $ 16 kohm, high-pass corner near 100 MHz
xbias3_n      bias      gate3_n   vss         rppd  w=0.5u  l=30u                                                                    $ 16 kohm, high-pass corner near 100 MHz
xwire_g3p     gate3_p   vss       cparasitic  c=5f                                                                                   $ gate wiring
xwire_g3n     gate3_n   vss       cparasitic  c=5f                                                                                   $ gate wiring
xload3_p      vddd      out3_p    vss         rppd  w=1u    l=15u                                                                    $ output rests at bias, caps hold no charge
xload3_n      vddd      out3_n    vss         rppd  w=1u    l=15u                                                                    $ output rests at bias, caps hold no charge
xamp3_p       out3_p    gate3_p   source3     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xamp3_n       out3_n    gate3_n   source3     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xfoot3        source3   test      vss         vss   sg13_lv_nmos  w=12u   l=0.13u  ng=3  ad=3.48p   as=3.48p   pd=24.58u  ps=24.58u  $ switch, about 30 mV drop
xwire_o3p     out3_p    vss       cparasitic  c=5f                                                                                   $ output wiring
xwire_o3n     out3_n    vss       cparasitic  c=5f                                                                                   $ output wiring

* ------------------------------------------------------------------ stage 4
xcouple4_p    gate4_p   out3_p    cap_cmim    w=10u  l=10u                                                                           $ 150 fF, most of the swing reaches the gate
xcouple4_n    gate4_n   out3_n    cap_cmim    w=10u  l=10u                                                                           $ 150 fF, most of the swing reaches the gate
xbias4_p      bias      gate4_p   vss         rppd  w=0.5u  l=30u                                                                    $ 16 kohm, high-pass corner near 100 MHz
xbias4_n      bias      gate4_n   vss         rppd  w=0.5u  l=30u                                                                    $ 16 kohm, high-pass corner near 100 MHz
xwire_g4p     gate4_p   vss       cparasitic  c=5f                                                                                   $ gate wiring
xwire_g4n     gate4_n   vss       cparasitic  c=5f                                                                                   $ gate wiring
xload4_p      vddd      out4_p    vss         rppd  w=1u    l=15u                                                                    $ output rests at bias, caps hold no charge
xload4_n      vddd      out4_n    vss         rppd  w=1u    l=15u                                                                    $ output rests at bias, caps hold no charge
xamp4_p       out4_p    gate4_p   source4     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xamp4_n       out4_n    gate4_n   source4     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xfoot4        source4   test      vss         vss   sg13_lv_nmos  w=12u   l=0.13u  ng=3  ad=3.48p   as=3.48p   pd=24.58u  ps=24.58u  $ switch, about 30 mV drop
xwire_o4p     out4_p    vss       cparasitic  c=5f                                                                                   $ output wiring
xwire_o4n     out4_n    vss       cparasitic  c=5f                                                                                   $ output wiring

* ------------------------------------------------------------------ stage 5
xcouple5_p    gate5_p   out4_p    cap_cmim    w=10u  l=10u                                                                           $ 150 fF, most of the swing reaches the gate
xcouple5_n    gate5_n   out4_n    cap_cmim    w=10u  l=10u                                                                           $ 150 fF, most of the swing reaches the gate
xbias5_p      bias      gate5_p   vss         rppd  w=0.5u  l=30u                                                                    $ 16 kohm, high-pass corner near 100 MHz
xbias5_n      bias      gate5_n   vss         rppd  w=0.5u  l=30u                                                                    $ 16 kohm, high-pass corner near 100 MHz
xwire_g5p     gate5_p   vss       cparasitic  c=5f                                                                                   $ gate wiring
xwire_g5n     gate5_n   vss       cparasitic  c=5f                                                                                   $ gate wiring
xload5_p      vddd      out5_p    vss         rppd  w=1u    l=12u                                                                    $ shorter, quicker rise into the inverter
xload5_n      vddd      out5_n    vss         rppd  w=1u    l=12u                                                                    $ shorter, quicker rise into the inverter
xamp5_p       out5_p    gate5_p   source5     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xamp5_n       out5_n    gate5_n   source5     vss   sg13_lv_nmos  w=6u    l=0.13u  ng=2  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ two replica fingers
xfoot5        source5   test      vss         vss   sg13_lv_nmos  w=12u   l=0.13u  ng=3  ad=3.48p   as=3.48p   pd=24.58u  ps=24.58u  $ switch, about 30 mV drop
xwire_o5p     out5_p    vss       cparasitic  c=5f                                                                                   $ output wiring
xwire_o5n     out5_n    vss       cparasitic  c=5f                                                                                   $ output wiring

* --------------------------------------------------------------- converters
xconv_p_n     conv_p    out5_p    vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ small, light load on the last stage
xconv_p_p     conv_p    out5_p    vddd        vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ twice the NMOS
xconv_n_n     conv_n    out5_n    vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ dummy for an equal load
xconv_n_p     conv_n    out5_n    vddd        vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ dummy for an equal load

* -------------------------------------------------- inverters to full swing
xdrive_n      drive     conv_p    vss         vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u   ps=3.58u   $ fan-out of about 1.5
xdrive_p      drive     conv_p    vddd        vddd  sg13_lv_pmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u   $ twice the NMOS
xclk_n        clk       drive     vss         vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u   $ divider clock input and wiring
xclk_p        clk       drive     vddd        vddd  sg13_lv_pmos  w=6u    l=0.13u  ng=1  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ twice the NMOS
xclk_hold     clk       test_n    vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u   $ weak, clk is already low when off
xwire_cp      conv_p    vss       cparasitic  c=5f                                                                                   $ inverter wiring
xwire_cn      conv_n    vss       cparasitic  c=5f                                                                                   $ inverter wiring
xwire_dr      drive     vss       cparasitic  c=5f                                                                                   $ inverter wiring
xwire_clk     clk       vss       cparasitic  c=8f                                                                                   $ route to the divider

.ends cml2cmos
