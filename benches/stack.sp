HELDA read stack: read current and off current of one cell

* supplies
VDDA vdda 0 {vdd}

* selected row and precharged read bitline through the source resistance
VRWL rwl_src 0 {vdd}
RRWL rwl_src rwl 1k
VRBLON rbl_on_src 0 {vdd}
RRBLON rbl_on_src rbl_on 100
VRBLOFF rbl_off_src 0 {vdd}
RRBLOFF rbl_off_src rbl_off 100

* write port idle, both write bitlines high as behind a write driver
VWWL wwl_src 0 0
RWWL wwl_src wwl 1k
VWBL wbl_src 0 {vdd}
RWBL wbl_src wbl 1k
RWBLB wbl_src wblb 1k

* one cell with QB high, so its stack conducts, and one storing the other value
XON wwl rwl wbl wblb rbl_on vdda 0 helda_cell
XOFF wwl rwl wbl wblb rbl_off vdda 0 helda_cell
.ic v(xon.q)=0 v(xon.qb)={vdd} v(xoff.q)={vdd} v(xoff.qb)=0

.tran 10p 4n 0 50p

.control
save v(xon.qb) v(xoff.qb) v(vdda) i(vrblon) i(vrbloff)
run
rusage all

* A failed operating point drops the initial conditions, so check both cells at the end.
let vdd_v = v(vdda)[0]
let last = length(v(xon.qb)) - 1
let qb_on = v(xon.qb)[last] / vdd_v
let qb_off = v(xoff.qb)[last] / vdd_v
if qb_on < 0.9 or qb_off > 0.1
  echo "error: the cells do not hold their initial states"
  quit 1
end

* average the bitline currents over the settled last nanosecond
meas tran rbl_on_a avg i(vrblon) from=3n to=4n
meas tran rbl_off_a avg i(vrbloff) from=3n to=4n
let i_read_ua = -1e6 * rbl_on_a
let i_off_na = -1e9 * rbl_off_a
echo "i_read_ua = $&i_read_ua"
echo "i_off_na = $&i_off_na"
.endc
.end
