tflna iip3: two-tone third-order intercept through the whole chain
* ============================================================================
* iip3.sp  two tones either side of f0 at two levels
* ============================================================================
* f0 is found by AC first. The tones sit on the 10 MHz grid just below and
* just above f0, each with the EMF that gives low or high dBm available from
* the 100 ohm differential source. Each level runs settle plus one spacing
* period, and the last period holds whole cycles of every product. The
* records keep the solver's own time points for the post's spline.

.param ccode=8 qcode=8 test=0
.param low=-40 high=-30 spacing=10e6 settle=40n
.include benches/fixture.spice
Vtest  tests 0     {vddd*test}

* ---------------------------------------------------------------- control copies
.csparam spacing={spacing}
.csparam stop={settle+1/spacing}
.csparam emflow={sqrt(8*100*1e-3*pow(10, low/10))}
.csparam emfhigh={sqrt(8*100*1e-3*pow(10, high/10))}

* ---------------------------------------------------------------- accuracy
* The third-order products at the low level are about 50 dB under the tones,
* so reltol is tightened from its default to keep the solver's error under
* them.
.options reltol=1e-4

* ---------------------------------------------------------------- source and load
* Two sources in series a side, one tone each, half the differential EMF.
Vsp    sp    0     dc 0 ac 0.5  sin(0  1m 1.59e9)
Vsp2   sp2   sp    dc 0         sin(0  1m 1.60e9)
Vsn    sn    0     dc 0 ac -0.5 sin(0 -1m 1.59e9)
Vsn2   sn2   sn    dc 0         sin(0 -1m 1.60e9)
Rsp    sp2   xp    50
Rsn    sn2   xn    50
Cip    xp    inp   10n
Cin    xn    inn   10n
Cop    outp  lp    10n
Con    outn  ln    10n
Rlp    lp    0     50
Rln    ln    0     50

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- f0 and tones
ac lin 321 1.0e9 2.6e9
let gain = abs(v(lp)-v(ln))
let top = vecmax(gain)
meas ac f0 when gain=top*0.999999 rise=1
let tone1 = floor(f0/spacing)*spacing
let tone2 = tone1 + spacing
set freq0 = "$&f0"
set freq1 = "$&tone1"
set freq2 = "$&tone2"
echo "f0 $freq0" > iip3.txt
echo "f1 $freq1" >> iip3.txt
echo "f2 $freq2" >> iip3.txt
echo "emf_low $&emflow" >> iip3.txt
echo "emf_high $&emfhigh" >> iip3.txt
save v(lp) v(ln)

* ---------------------------------------------------------------- low level
let half = emflow/2
alter @vsp[sin]  = [ 0  $&half $freq1 ]
alter @vsp2[sin] = [ 0  $&half $freq2 ]
alter @vsn[sin]  = [ 0 -$&half $freq1 ]
alter @vsn2[sin] = [ 0 -$&half $freq2 ]
tran 20p $&stop 0 20p
wrdata iip3_low.dat v(lp) v(ln)

* ---------------------------------------------------------------- high level
let half = emfhigh/2
alter @vsp[sin]  = [ 0  $&half $freq1 ]
alter @vsp2[sin] = [ 0  $&half $freq2 ]
alter @vsn[sin]  = [ 0 -$&half $freq1 ]
alter @vsn2[sin] = [ 0 -$&half $freq2 ]
tran 20p $&stop 0 20p
wrdata iip3_high.dat v(lp) v(ln)
.endc
.end
