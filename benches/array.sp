Secalis array, far column split beside a falling neighbour
.param tedge=50p
* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpre pre_n 0 pwl(0 0 100p 0 {100p+tedge} {vdd})
vwl wl0 0 pwl(0 0 200p 0 {200p+tedge} {vdd})

* ARRAY
* Row 0 holds Q high in every column, so every BLB falls and BLB14 falls beside BL15, the
* high line of the far column. The replica column stays idle and precharged.
xarray wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl vdd 0 array
.ic v(xarray.xcell_0_0.q)={vdd} v(xarray.xcell_0_0.qb)=0 v(xarray.xcell_0_1.q)={vdd} v(xarray.xcell_0_1.qb)=0 v(xarray.xcell_0_2.q)={vdd} v(xarray.xcell_0_2.qb)=0 v(xarray.xcell_0_3.q)={vdd} v(xarray.xcell_0_3.qb)=0
.ic v(xarray.xcell_0_4.q)={vdd} v(xarray.xcell_0_4.qb)=0 v(xarray.xcell_0_5.q)={vdd} v(xarray.xcell_0_5.qb)=0 v(xarray.xcell_0_6.q)={vdd} v(xarray.xcell_0_6.qb)=0 v(xarray.xcell_0_7.q)={vdd} v(xarray.xcell_0_7.qb)=0
.ic v(xarray.xcell_0_8.q)={vdd} v(xarray.xcell_0_8.qb)=0 v(xarray.xcell_0_9.q)={vdd} v(xarray.xcell_0_9.qb)=0 v(xarray.xcell_0_10.q)={vdd} v(xarray.xcell_0_10.qb)=0 v(xarray.xcell_0_11.q)={vdd} v(xarray.xcell_0_11.qb)=0
.ic v(xarray.xcell_0_12.q)={vdd} v(xarray.xcell_0_12.qb)=0 v(xarray.xcell_0_13.q)={vdd} v(xarray.xcell_0_13.qb)=0 v(xarray.xcell_0_14.q)={vdd} v(xarray.xcell_0_14.qb)=0 v(xarray.xcell_0_15.q)={vdd} v(xarray.xcell_0_15.qb)=0

.save v(wl0) v(bl15) v(blb15) v(bl14) v(blb14) v(vdd)
.tran 2p 500p

.control
run
let half = 0.5 * v(vdd)[0]
meas tran rise when v(wl0)=$&half rise=1
let at = rise + 100p
meas tran start find v(bl15) at=$&rise
meas tran high find v(bl15) at=$&at
meas tran low find v(blb15) at=$&at
meas tran neighbour find v(blb14) at=$&at
let split_mv = (high - low) * 1e3
let dip_mv = (start - high) * 1e3
let neighbour_mv = (v(vdd)[0] - neighbour) * 1e3
echo "split_mv = $&split_mv"
echo "dip_mv = $&dip_mv"
echo "neighbour_mv = $&neighbour_mv"
.endc
.end
