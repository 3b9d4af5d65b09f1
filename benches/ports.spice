* ============================================================================
* ports.spice  four 50 ohm single-ended ports with DC blocks
* ============================================================================
* The input pair is driven differentially, 1 V open circuit in all (drive
* d1). A deck that needs drive d2 moves the sources to V3 and V4.

V1     s1    0     dc 0 ac 0.5
V2     s2    0     dc 0 ac 0.5 180
V3     s3    0     dc 0 ac 0
V4     s4    0     dc 0 ac 0 180
R1     s1    p1    50
R2     s2    p2    50
R3     s3    p3    50
R4     s4    p4    50
C1     p1    inp   10n
C2     p2    inn   10n
C3     p3    outp  10n
C4     p4    outn  10n
