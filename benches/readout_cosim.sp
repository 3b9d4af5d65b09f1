tflna readout_cosim: test-mode readout through fcount in Icarus
* ============================================================================
* readout_cosim.sp  transistor-level test mode with the counter co-simulated
* ============================================================================
* The counter image build/cosim/fcount_cosim.vvp must be compiled with the
* same window as the deck's window parameter (make readout-cosim does both).
* The RF input is open, as in the osc bench.

.param ccode=8 qcode=0 test=0 rsource=1e12
.param tref=50n window=128 settle=8
.param release = {0.6 * tref}
.param edge    = {3.3 * tref}
.param tstop   = {edge + (settle + window + 16) * tref}

.include benches/fixture.spice

* ---------------------------------------------------------------- test pin and kick
* The 1 fC kick starts the symmetric tank, as in benches/testmode.spice.
Vtest  tests 0     pwl(0 0 {edge} 0 {edge+100p} {vddd})
Vkick  kick  0     pwl(0 0 {edge} 0 {edge+100p} 1)
Ckick  kick  xdut.tp 1f

* ---------------------------------------------------------------- source and tester load
Vsp    sp    0     dc 0
Vsn    sn    0     dc 0
Rsp    sp    xp    {rsource}
Rsn    sn    xn    {rsource}
Cip    xp    inp   10n
Cin    xn    inn   10n
Cop    outp  lp    10n
Con    outn  ln    10n
Rlp    lp    0     50
Rln    ln    0     50

* ---------------------------------------------------------------- reference and reset
* 100 ps edges. The first refclk edge is placed off the test edge's grid.
Vref   refclk 0    pulse(0 {vddd} {tref/2+3.3n} 100p 100p {tref/2-100p} {tref})
Vrst   rstn  0     pwl(0 0 {release} 0 {release+100p} {vddd})

* ---------------------------------------------------------------- counter
* Bridge and counter delays are set here, because XSPICE defaults to 1 ns.
Atobit [refclk rstn test c3 c2 c1 c0 fdiv]
+      [drefclk drstn dtest dc3 dc2 dc1 dc0 dfdiv] tobit
Acount [drefclk drstn dtest dc3 dc2 dc1 dc0 dfdiv]
+      [dtdo dvalid dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] counter
Atoana [dtdo dvalid dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+      [tdo_pin valid_pin code_pin9 code_pin8 code_pin7 code_pin6 code_pin5
+       code_pin4 code_pin3 code_pin2 code_pin1 code_pin0] toanalog

.model tobit    adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model counter  d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fcount_cosim.vvp"] delay=100p
.model toanalog dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* ---------------------------------------------------------------- readout
* fdiv is averaged over as many periods as fit in the window at 80 MHz,
* below the lowest f0 over 16. The code and the frame are read from the
* first window. The code is read a quarter cycle after valid rises, and tdo
* bit k half a cycle after the k-th refclk edge past the window's end (the
* start bit is bit 0).
.csparam tref    = {tref}
.csparam window  = {window}
.csparam tstop   = {tstop}
.csparam half    = {vddd / 2}
.csparam periods = {floor(window * tref * 80e6)}
.csparam tfrom   = {edge + (settle + 3) * tref}

.control
save v(fdiv) v(test) v(refclk) v(valid_pin) v(tdo_pin)
+    v(code_pin9) v(code_pin8) v(code_pin7) v(code_pin6) v(code_pin5)
+    v(code_pin4) v(code_pin3) v(code_pin2) v(code_pin1) v(code_pin0)
tran 20p $&tstop 0 20p

meas tran tvalid when v(valid_pin)=$&half rise=1
meas tran tfirst when v(fdiv)=$&half rise=1 td=$&tfrom
meas tran tlast  when v(fdiv)=$&half rise=$&periods td=$&tfrom

let fdiv_mhz      = (periods - 1) / (tlast - tfirst) / 1e6
let expected_code = fdiv_mhz * 1e6 * window * tref

let tcode = tvalid + tref / 4
let code  = 0
let k     = 9
while k >= 0
  meas tran bit find v(code_pin$&k) at=$&tcode
  let code = code + 2^k * (bit gt half)
  let k = k - 1
end
meas tran level find v(valid_pin) at=$&tcode
let valid = level gt half

let tbit = tvalid + tref / 2
meas tran bit find v(tdo_pin) at=$&tbit
let start_bit = bit gt half
let frame = 0
let k = 1
while k <= 10
  let tbit = tvalid + (k + 0.5) * tref
  meas tran bit find v(tdo_pin) at=$&tbit
  let frame = 2 * frame + (bit gt half)
  let k = k + 1
end
let frame_match = (start_bit eq 1) and (frame eq code)
let f_test_ghz  = code * 16 / (window * tref) / 1e9

print code valid start_bit frame frame_match expected_code fdiv_mhz f_test_ghz
.endc

.end
