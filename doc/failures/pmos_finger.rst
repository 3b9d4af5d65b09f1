Wide single-finger PMOS mirror
==============================

**Seen.** A mirror copy drawn as one finger of 25 um (L = 0.5 um) delivered
15.5 uA against the 20 uA of a 10 um input device, where 50 uA was
expected, in the operating point at tt. Single fingers of 14 to 19 um were
low as well.

**Cause.** The kit's PSP model does not scale a single finger beyond about
10 um as its width suggests. At the same bias a 25 um PMOS finger carried
42 % of the current of five 5 um fingers, and a 12 um NMOS finger 123 % of
three 4 um fingers (an operating point at tt, |Vgs| 0.6 to 0.7 V, |Vds|
0.6 V).

**Fix.** Every MOS wider than 10 um is split into fingers of at most 5.5 um
(``ng``). The mirrors then scale with W within the error of their
drain-voltage difference.
