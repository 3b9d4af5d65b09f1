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

* ---------------------------------------------------------------- signal path
Xbias  iref vref_in vref_out gdac vdd vss                   bias
Xin    inp inn tp tn vref_in test vdd vss                   lna_in
Xcore  tp tn gdac c0 c1 c2 c3 q0 q1 q2 q3 test vdd vss      core
Xout   tp tn outp outn vref_out vdd vss                     lna_out

* ---------------------------------------------------------------- readout
Xc2c   outp outn test clk vddd vss                          cml2cmos
Xdiv   clk test fdiv vddd vss                               div16
.ends tflna
