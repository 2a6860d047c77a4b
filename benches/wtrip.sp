HELDA write trip: bitline voltage that flips a cell, each side
* The bitlines are ramped from sources through the driver's output resistance instead of the write
* driver itself, because the trip is a property of the cell and a driver only swings rail to rail.

* supplies
VDDA vdda 0 {vdd}

* wordline on through the source resistance
VWWL wwl_src 0 pwl(0 0 1n 0 1.1n {vdd})
RWWL wwl_src wwl 1k

* WBL ramps down in the first phase, WBLB in the second, each over 10 ns
VWBL wbl_src 0 pwl(0 {vdd} 2n {vdd} 12n 0 13n 0 13.1n {vdd})
RWBL wbl_src wbl 1k
VWBLB wblb_src 0 pwl(0 {vdd} 15n {vdd} 25n 0 26n 0 26.1n {vdd})
RWBLB wblb_src wblb 1k

* cell under test with its bitline loads, read port idle on a precharged bitline
XC wwl 0 wbl wblb rbl vdda 0 helda_cell
VRBL rbl 0 {vdd}
XWBL wbl 0 cparasitic c=6f
XWBLB wblb 0 cparasitic c=6f

.ic v(xc.q)={vdd} v(xc.qb)=0
.tran 10p 28n 0 20p

.control
set wr_singlescale
set wr_vecnames
save v(wbl) v(wblb) v(xc.q) v(xc.qb)
run
wrdata wave.txt v(wbl) v(wblb) v(xc.q) v(xc.qb)
rusage all
.endc
.end
