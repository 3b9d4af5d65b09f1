* ============================================================================
* coil.spice  lumped tank coil, Q of 15 over the band
* ============================================================================
* Not a kit device and never drawn. Series and shunt loss are split equally
* (Q of 30 each at 1.68 GHz), so Q stays within 1.1 % of 15 from 1.45 to
* 1.95 GHz.

.subckt coil a b
L1   a  mid  2.0n
R1   mid b   0.70
R2   a   b   633
.ends coil
