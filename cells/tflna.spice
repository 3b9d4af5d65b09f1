* ============================================================================
* tflna.spice  tunable filtering LNA, top level
* ============================================================================
* The coils are lumped models outside the core and never drawn.

.subckt tflna inp inn outp outn c0 c1 c2 c3 q0 q1 q2 q3 test iref fdiv vdd vddd vss

* ---------------------------------------------------------------- tank
* Routing outside the drawn core
XL1    vdd  tp   coil
XL2    vdd  tn   coil
XWtp   tp   vss  cparasitic c=30f
XWtn   tn   vss  cparasitic c=30f

* ---------------------------------------------------------------- pins into the vdd domain
Xsc0   c0   c0h   vddd vdd vss                              lshift
Xsc1   c1   c1h   vddd vdd vss                              lshift
Xsc2   c2   c2h   vddd vdd vss                              lshift
Xsc3   c3   c3h   vddd vdd vss                              lshift
Xsq0   q0   q0h   vddd vdd vss                              lshift
Xsq1   q1   q1h   vddd vdd vss                              lshift
Xsq2   q2   q2h   vddd vdd vss                              lshift
Xsq3   q3   q3h   vddd vdd vss                              lshift
Xst    test testh vddd vdd vss                              lshift

* ---------------------------------------------------------------- signal path
Xbias  iref vref_in vref_out gdac vdd vss                   bias
Xin    inp inn tp tn vref_in testh vdd vss                  lna_in
Xcore  tp tn gdac c0h c1h c2h c3h q0h q1h q2h q3h testh vdd vss  core
Xout   tp tn outp outn vref_out vdd vss                     lna_out

* ---------------------------------------------------------------- readout
* The readout runs on vddd, so it takes test straight from the pin.
Xc2c   outp outn test clk vddd vss                          cml2cmos
Xdiv   clk test fdiv vddd vss                               div16
.ends tflna
