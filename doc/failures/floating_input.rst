Floating RF inputs
==================

**Seen.** "singular matrix: check node xin.xcin.1" in the operating point.

**Cause.** ``inp`` and ``inn`` reach the circuit only through the internal
coupling capacitors and the bench's DC blocks, so they have no DC path. The
same holds on a tester that leaves the RF input open.

**Fix.** A 20 kohm rhigh from each input to ``vss`` inside ``lna_in``. It
adds about 0.01 dB of noise against the 50 ohm source.
