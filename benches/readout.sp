readout  test-mode readout from the output stage to fdiv
* ============================================================================
* readout.sp  cml2cmos and div16 driven by a sine source
* ============================================================================

* ------------------------------------------------------- corner and cells
* Models for runs by hand at tt and 27 C. Signoff supplies its own models,
* temperature and vdd.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cml2cmos.spice
.include ../cells/div16.spice

* ---------------------------------------------------------------- settings
.param vdd    = 1.2
.param fin    = 2.3g
.param swing  = 60m
.param ton    = 5n
.param settle = 30n
.param window = 3
.param tstop  = {ton + settle + (window + 1.5) * 16 / fin}
.options method=gear reltol=1e-4

* ----------------------------------------------------------------- sources
* Each side is the Thevenin equivalent of a 50 ohm collector load in
* parallel with half of the 100 ohm differential load.
vsupply   vddd      0         {vddd}
vdivider  vddd_div  0         {vddd}
vcommon   common    0         {vdd - 0.13}
vsig_p    source_p  common    dc 0  ac 0.5      sin(0 {swing / 2} {fin})
vsig_n    source_n  common    dc 0  ac 0.5 180  sin(0 {-swing / 2} {fin})
rsource_p source_p  inp       25
rsource_n source_n  inn       25
vtest     test      0         pwl(0 0 {ton} 0 {ton + 100p} {vddd})

* ---------------------------------------------------------------- readout
xreadout  inp  inn   test  clk   vddd      0  cml2cmos
xdivider  clk  test  fdiv  vddd_div  0     div16
cload     fdiv 0     50f

* ------------------------------------------------------------- measurement
* Figures are measured in the control block only, because ngspice evaluates
* dot measures a second time after it and fails them there. The input
* capacitance comes from the current through the 25 ohm source in an AC run
* at the off state. The off current is averaged over whole input periods,
* since the running sine couples charge into the off circuit.
.csparam fin    = {fin}
.csparam tstop  = {tstop}
.csparam half   = {vddd / 2}
.csparam tfrom  = {ton + settle}
.csparam ncount = {1 + window}
.csparam window = {window}
.csparam toff0  = {ton - 1n - floor((ton - 2n) * fin) / fin}
.csparam toff1  = {ton - 1n}

.control
ac lin 1 $&fin $&fin
let admittance = (v(source_p) - v(inp)) / (25 * v(inp))
let cin_off_ff = imag(admittance) / (2 * pi * real(frequency)) * 1e15
print cin_off_ff

tran 10p $&tstop
meas tran tperiod trig v(fdiv) val=$&half td=$&tfrom rise=1 targ v(fdiv) val=$&half td=$&tfrom rise=$&ncount
meas tran iconv_test avg i(vsupply) from=$&tfrom to=$&tstop
meas tran idiv_test avg i(vdivider) from=$&tfrom to=$&tstop
meas tran iconv_off avg i(vsupply) from=$&toff0 to=$&toff1
meas tran idiv_off avg i(vdivider) from=$&toff0 to=$&toff1
meas tran fdiv_off max v(fdiv) from=0 to=$&toff1
meas tran clk_off max v(clk) from=0 to=$&toff1
let fdiv_mhz     = window / tperiod / 1e6
let divide_ratio = fin * tperiod / window
let idd_conv_ma  = -iconv_test * 1e3
let idd_test_ma  = -(iconv_test + idiv_test) * 1e3
let idd_off_ua   = -(iconv_off + idiv_off) * 1e6
let fdiv_off_mv  = fdiv_off * 1e3
let clk_off_mv   = clk_off * 1e3
print fdiv_mhz divide_ratio idd_conv_ma idd_test_ma idd_off_ua fdiv_off_mv clk_off_mv
.endc

.end
