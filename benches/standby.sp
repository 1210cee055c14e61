Secalis array standby current, every wordline low
.include array_states.spice

* SUPPLY
vdd vdd 0 {vdd}

* IDLE CONTROLS
* With CLK held low the row drivers pull every wordline low and both precharge lines stay on.
vidle idle 0 0
rwl0 idle wl0 200
rwl1 idle wl1 200
rwl2 idle wl2 200
rwl3 idle wl3 200
rwl4 idle wl4 200
rwl5 idle wl5 200
rwl6 idle wl6 200
rwl7 idle wl7 200
rwl8 idle wl8 200
rwl9 idle wl9 200
rwl10 idle wl10 200
rwl11 idle wl11 200
rwl12 idle wl12 200
rwl13 idle wl13 200
rwl14 idle wl14 200
rwl15 idle wl15 200
rrwl idle rwl 200
rpre idle pre_n 200
rrpre idle rpre_n 200

* ARRAY
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl pre_n rpre_n
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ rbl vdd 0 array

.save i(vdd)
.tran 10p 6n

.control
run
meas tran supply avg i(vdd) from=3n to=6n
let array_ua = -supply * 1e6
echo "array_ua = $&array_ua"
.endc
.end
