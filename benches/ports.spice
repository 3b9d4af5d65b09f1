* ============================================================================
* ports.spice  four 50 ohm single-ended ports with DC blocks
* ============================================================================
* A deck drives port k alone with ac 1 on Vk.

V1     s1    0     dc 0 ac 0
V2     s2    0     dc 0 ac 0
V3     s3    0     dc 0 ac 0
V4     s4    0     dc 0 ac 0
R1     s1    p1    50
R2     s2    p2    50
R3     s3    p3    50
R4     s4    p4    50
C1     p1    inp   10n
C2     p2    inn   10n
C3     p3    outp  10n
C4     p4    outn  10n
