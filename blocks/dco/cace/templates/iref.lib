* The ideal stand-in for IREF (the start-up bench, and the diagnostic variant iref_ideal.spice;
* every other bench instances the bias block's own netlist): the bias's IOUT_DCO at each corner
* (build/bias results, schematic, 1.2 V: 82.8 / 96.6 / 114.3 uA at ss / tt / ff, line
* sensitivity +5..+9 %/V; irs = 7 %/V is its mean).  D01 bounds it to 75..125 uA.
.LIB tt
.param irefp=96.6u irs=0.07
.ENDL tt
.LIB ss
.param irefp=82.8u irs=0.07
.ENDL ss
.LIB ff
.param irefp=114.3u irs=0.07
.ENDL ff
.LIB mc
.param irefp=96.6u irs=0.07
.ENDL mc
