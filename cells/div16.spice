* ============================================================================
* div16.spice  TSPC divide-by-16 with reset
* ============================================================================

* While test is low the clock is gated low, so every stage clock below it is
* low too, and the reset transistors pull each out low against no opposing
* device. The start state is unique and fdiv is low.
.subckt div16 clk test fdiv vddd vss

* ----------------------------------------------------- reset and clock gate
xreset_n    reset     test     vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u   $ minimum, static
xreset_p    reset     test     vddd        vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u   $ twice the NMOS
xgate_na    clock_n   clk      gate_mid    vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u   $ stacked pair, fast rising clk path
xgate_nb    gate_mid  test     vss         vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u   $ stacked pair, fast rising clk path
xgate_pa    clock_n   clk      vddd        vddd  sg13_lv_pmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u   $ matches the stacked NMOS
xgate_pb    clock_n   test     vddd        vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u   $ static, holds clock_n high when off
xclock1_n   clock1    clock_n  vss         vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u   $ drives the four clock gates of stage 1
xclock1_p   clock1    clock_n  vddd        vddd  sg13_lv_pmos  w=6u    l=0.13u  ng=1  ad=1.74p   as=1.74p   pd=12.58u  ps=12.58u  $ twice the NMOS
xwire_ckn   clock_n   vss      cparasitic  c=5f                                                                                   $ clock wiring
xwire_ck1   clock1    vss      cparasitic  c=5f                                                                                   $ clock wiring

* -------------------------------------------------------------- first stage
xd1_p1      stack1    out1     vddd        vddd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.16p   as=1.16p   pd=8.58u   ps=8.58u  $ toggles to 3.8 GHz at slow_cold
xd1_p2      latch1    clock1   stack1      vddd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.16p   as=1.16p   pd=8.58u   ps=8.58u  $ stacked with p1, as wide
xd1_n1      latch1    out1     vss         vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ one device against the PMOS stack
xd1_p3      eval1     clock1   vddd        vddd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.16p   as=1.16p   pd=8.58u   ps=8.58u  $ precharges eval in the low phase
xd1_n2      eval1     latch1   foot1       vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u  $ stacked pair, fast evaluate
xd1_n3      foot1     clock1   vss         vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u  $ stacked pair, fast evaluate
xd1_p4      out1      eval1    vddd        vddd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.16p   as=1.16p   pd=8.58u   ps=8.58u  $ pulls out up in the high phase
xd1_n4      out1      clock1   hold1       vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u  $ stacked pair, pulls out down
xd1_n5      hold1     eval1    vss         vss   sg13_lv_nmos  w=3u    l=0.13u  ng=1  ad=0.87p   as=0.87p   pd=6.58u   ps=6.58u  $ stacked pair, pulls out down
xd1_rst     out1      reset    vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u  $ weak, p4 is off while clock is low
xwire_l1    latch1    vss      cparasitic  c=5f                                                                                  $ wiring
xwire_e1    eval1     vss      cparasitic  c=5f                                                                                  $ wiring
xwire_o1    out1      vss      cparasitic  c=5f                                                                                  $ wiring

* ------------------------------------------------------------- second stage
xbuffer1_n  buffer1   out1     vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ light load on out1
xbuffer1_p  buffer1   out1     vddd        vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ twice the NMOS
xclock2_n   clock2    buffer1  vss         vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ drives the clock gates of stage 2
xclock2_p   clock2    buffer1  vddd        vddd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.16p   as=1.16p   pd=8.58u   ps=8.58u  $ twice the NMOS
xwire_b1    buffer1   vss      cparasitic  c=5f                                                                                  $ wiring
xwire_ck2   clock2    vss      cparasitic  c=5f                                                                                  $ clock wiring
xd2_p1      stack2    out2     vddd        vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ half of stage 1, toggles at f0/2
xd2_p2      latch2    clock2   stack2      vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ stacked with p1, as wide
xd2_n1      latch2    out2     vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ one device against the PMOS stack
xd2_p3      eval2     clock2   vddd        vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ precharges eval in the low phase
xd2_n2      eval2     latch2   foot2       vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u   ps=3.58u  $ stacked pair, fast evaluate
xd2_n3      foot2     clock2   vss         vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u   ps=3.58u  $ stacked pair, fast evaluate
xd2_p4      out2      eval2    vddd        vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ pulls out up in the high phase
xd2_n4      out2      clock2   hold2       vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u   ps=3.58u  $ stacked pair, pulls out down
xd2_n5      hold2     eval2    vss         vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u   ps=3.58u  $ stacked pair, pulls out down
xd2_rst     out2      reset    vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u  $ weak, p4 is off while clock is low
xwire_l2    latch2    vss      cparasitic  c=5f                                                                                  $ wiring
xwire_e2    eval2     vss      cparasitic  c=5f                                                                                  $ wiring
xwire_o2    out2      vss      cparasitic  c=5f                                                                                  $ wiring

* -------------------------------------------------------------- third stage
xbuffer2_n  buffer2   out2     vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ light load on out2
xbuffer2_p  buffer2   out2     vddd        vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ twice the NMOS
xclock3_n   clock3    buffer2  vss         vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ drives the clock gates of stage 3
xclock3_p   clock3    buffer2  vddd        vddd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.16p   as=1.16p   pd=8.58u   ps=8.58u  $ twice the NMOS
xwire_b2    buffer2   vss      cparasitic  c=5f                                                                                  $ wiring
xwire_ck3   clock3    vss      cparasitic  c=5f                                                                                  $ clock wiring
xd3_p1      stack3    out3     vddd        vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ half of stage 2, toggles at f0/4 or below
xd3_p2      latch3    clock3   stack3      vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked with p1, as wide
xd3_n1      latch3    out3     vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u  $ one device against the PMOS stack
xd3_p3      eval3     clock3   vddd        vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ precharges eval in the low phase
xd3_n2      eval3     latch3   foot3       vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked pair, fast evaluate
xd3_n3      foot3     clock3   vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked pair, fast evaluate
xd3_p4      out3      eval3    vddd        vddd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u   ps=3.58u  $ pulls out up in the high phase
xd3_n4      out3      clock3   hold3       vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked pair, pulls out down
xd3_n5      hold3     eval3    vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked pair, pulls out down
xd3_rst     out3      reset    vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u  $ weak, p4 is off while clock is low
xwire_l3    latch3    vss      cparasitic  c=5f                                                                                  $ wiring
xwire_e3    eval3     vss      cparasitic  c=5f                                                                                  $ wiring
xwire_o3    out3      vss      cparasitic  c=5f                                                                                  $ wiring

* ------------------------------------------------------------- fourth stage
xd4_p1      stack4    out4     vddd        vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ half of stage 2, toggles at f0/4 or below
xd4_p2      latch4    out3     stack4      vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked with p1, as wide
xd4_n1      latch4    out4     vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u  $ one device against the PMOS stack
xd4_p3      eval4     out3     vddd        vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ precharges eval in the low phase
xd4_n2      eval4     latch4   foot4       vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked pair, fast evaluate
xd4_n3      foot4     out3     vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked pair, fast evaluate
xd4_p4      out4      eval4    vddd        vddd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  ad=0.435p  as=0.435p  pd=3.58u   ps=3.58u  $ pulls out up in the high phase
xd4_n4      out4      out3     hold4       vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked pair, pulls out down
xd4_n5      hold4     eval4    vss         vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ stacked pair, pulls out down
xd4_rst     out4      reset    vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u  $ weak, p4 is off while clock is low
xwire_l4    latch4    vss      cparasitic  c=5f                                                                                  $ wiring
xwire_e4    eval4     vss      cparasitic  c=5f                                                                                  $ wiring
xwire_o4    out4      vss      cparasitic  c=5f                                                                                  $ wiring

* ------------------------------------------------------------ output buffer
xbuffer4_n  buffer4   out4     vss         vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.145p  as=0.145p  pd=1.58u   ps=1.58u  $ light load on out4
xbuffer4_p  buffer4   out4     vddd        vddd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.29p   as=0.29p   pd=2.58u   ps=2.58u  $ twice the NMOS
xfdiv_n     fdiv      buffer4  vss         vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.58p   as=0.58p   pd=4.58u   ps=4.58u  $ drives 50 fF and a counter input
xfdiv_p     fdiv      buffer4  vddd        vddd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.16p   as=1.16p   pd=8.58u   ps=8.58u  $ twice the NMOS
xwire_b4    buffer4   vss      cparasitic  c=5f                                                                                  $ wiring

.ends div16
