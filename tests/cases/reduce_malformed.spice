* A resistor with no value.
.subckt broken a b
R1 a b
.ends broken
