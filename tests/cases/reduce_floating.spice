* Two nets coupled through a floating piece that Magic ties to ground
* through 1e15 ohm.
.subckt coupled a b vss
Xa a vss cap_cmim w=10u l=10u
Xb b vss cap_cmim w=10u l=10u
R1 f f__p1 2
Rfloat0 f 0 1e15
C1 a f 2f
C2 f__p1 b 2f
C3 a b 1f
.ends coupled
