Readout chain saturated by its own offset
=========================================

**Seen.** A first cml2cmos with its gain stages DC-coupled divided correctly
with nominal models, but on 2 of 6 mismatch seeds (kit mismatch libraries,
60 mV at 2.3 GHz) the chain sat at one rail and clk stopped.

**Cause.** The offset of each pseudo-differential stage is amplified by the
stages behind it, so a few millivolts at the front saturate the last stage.

**Fix.** Every stage is AC-coupled through 150 fF with its gates biased from
one replica through 16 kohm. The chain then divided correctly on all 11
mismatch samples run at tt, slow_cold and fast_hot. The couplings need about
30 ns after test rises before clk is regular, which sits inside the settle
budget.
