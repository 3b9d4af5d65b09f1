tflna core_bank: differential admittance of the capacitor bank at 1.95 GHz
* ============================================================================
* core_bank.sp  capacitance and Q of the bank at ccode 15
* ============================================================================

* ---------------------------------------------------------------- supplies and code
Vdd    vdd   0     {vdd}
Vc0    c0    0     {vdd}
Vc1    c1    0     {vdd}
Vc2    c2    0     {vdd}
Vc3    c3    0     {vdd}

* ---------------------------------------------------------------- tank drive
* Both tank nodes sit at vdd, as through the coils, and are driven in antiphase.
Vtp    tp    0     DC {vdd} AC 0.5
Vtn    tn    0     DC {vdd} AC 0.5 180

Xbank  tp tn c0 c1 c2 c3 vdd 0 capbank

.control
ac lin 1 1.95e9 1.95e9
let idiff = (i(vtn) - i(vtp)) / 2
let ydiff = idiff / (v(tp) - v(tn))
let bank_cdiff_pf = imag(ydiff) / (2 * pi * real(frequency)) * 1e12
let bank_q = imag(ydiff) / real(ydiff)
print bank_cdiff_pf bank_q
.endc
.end
