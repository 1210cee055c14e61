Secalis read static noise margin, butterfly of one bitcell
* Two copies of the cell, each with one storage node forced, give the two halves' transfer
* curves in read condition: wordline high, bitlines held at the precharge level.

* SUPPLY AND READ CONDITION
vdd vdd 0 {vdd}
vwl wl_source 0 {vdd}
rwl wl_source wl 100
vbl bl_source 0 {vdd}
rbl bl_source bl 100
rblb bl_source blb 100

* CELLS
* ngspice names a subcircuit's inner node xleft.qb, so a source on that name drives it.
xleft bl blb wl vdd 0 bitcell
xright bl blb wl vdd 0 bitcell

* FORCED NODES
vunit unit 0 0
esweep sweep 0 unit 0 {vdd}
rleft sweep xleft.qb 1
rright sweep xright.q 1

.dc vunit 0 1 1m

.control
run
set wr_singlescale
set wr_vecnames
wrdata snm.dat v(sweep) v(xleft.q) v(xright.qb)
.endc
.end
