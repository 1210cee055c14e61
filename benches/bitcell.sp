Secalis bitcell and replica cell, read current at full wordline
* SUPPLY AND LINES
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}
vrblb rblb 0 {vdd}
vwl wl 0 pwl(0 0 100p 0 150p {vdd})

* CELLS
* Q is set low, so BL discharges through the access and pull-down devices. The replica's Q is
* held low by its own ties.
xcell bl blb wl vdd 0 bitcell
xreplica rbl rblb wl vdd 0 replica_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.save i(vbl) i(vrbl) v(xcell.qb)
.tran 5p 1n

.control
run
meas tran cell avg i(vbl) from=0.8n to=1n
meas tran replica avg i(vrbl) from=0.8n to=1n
meas tran qb_low min v(xcell.qb) from=0.8n to=1n
let read_ua = -cell * 1e6
let replica_ua = -replica * 1e6
echo "read_ua = $&read_ua"
echo "replica_ua = $&replica_ua"
echo "qb_min_v = $&qb_low"
.endc
.end
