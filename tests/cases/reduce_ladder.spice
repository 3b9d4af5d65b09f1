* Resistor ladder between two ports, in Magic's naming: pieces of net a
* are a__*, and the capacitor's plate makes a__n2 a device terminal.
.subckt ladder a b vss
R1 a a__n1 10
R2 a__n1 a__n2 20
R3 a__n2 b 30
R4 a a__n3 40
R5 a__n3 b 80
R6 a__n1 a__n4 0.001
Xc a__n2 vss cap_cmim w=10u l=10u
C1 a__n1 vss 1e-15
C2 a__n3 vss 2e-15
C3 a__n4 b 0.5f
.ends ladder
