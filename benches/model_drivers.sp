Secalis model bench, mismatch draws of the wordline and replica wordline drivers

* secalis/model_bench.py places the corner's header, with the kit's mismatch section of the
* corner's process, the cells, timing_control's two driver branches, their loads, the ACCESS_B
* source and the .tran line above these lines. ACCESS_B repeats the transistor read's first access.
* Each instance draws its own mismatch, so every copy is an instance of its own.

* SUPPLY AND HELD INPUTS
vdd vdd 0 {vdd}
* A read, neither calibration nor write
vcal cal_held 0 0
vwrite write_only 0 0

* WORDLINE DRIVERS
* Row address and phase low, as on the selected row
xenable0 access_b cal_held wlen_n0 vdd 0 wordline_enable
xidle0 wlen_n0 vdd 0 idle_row_load
xrow0 0 0 wlen_n0 wl0 vdd 0 row_driver
xcells0 wl0 vdd 0 wordline_load
xenable1 access_b cal_held wlen_n1 vdd 0 wordline_enable
xidle1 wlen_n1 vdd 0 idle_row_load
xrow1 0 0 wlen_n1 wl1 vdd 0 row_driver
xcells1 wl1 vdd 0 wordline_load
xenable2 access_b cal_held wlen_n2 vdd 0 wordline_enable
xidle2 wlen_n2 vdd 0 idle_row_load
xrow2 0 0 wlen_n2 wl2 vdd 0 row_driver
xcells2 wl2 vdd 0 wordline_load
xenable3 access_b cal_held wlen_n3 vdd 0 wordline_enable
xidle3 wlen_n3 vdd 0 idle_row_load
xrow3 0 0 wlen_n3 wl3 vdd 0 row_driver
xcells3 wl3 vdd 0 wordline_load
xenable4 access_b cal_held wlen_n4 vdd 0 wordline_enable
xidle4 wlen_n4 vdd 0 idle_row_load
xrow4 0 0 wlen_n4 wl4 vdd 0 row_driver
xcells4 wl4 vdd 0 wordline_load
xenable5 access_b cal_held wlen_n5 vdd 0 wordline_enable
xidle5 wlen_n5 vdd 0 idle_row_load
xrow5 0 0 wlen_n5 wl5 vdd 0 row_driver
xcells5 wl5 vdd 0 wordline_load
xenable6 access_b cal_held wlen_n6 vdd 0 wordline_enable
xidle6 wlen_n6 vdd 0 idle_row_load
xrow6 0 0 wlen_n6 wl6 vdd 0 row_driver
xcells6 wl6 vdd 0 wordline_load
xenable7 access_b cal_held wlen_n7 vdd 0 wordline_enable
xidle7 wlen_n7 vdd 0 idle_row_load
xrow7 0 0 wlen_n7 wl7 vdd 0 row_driver
xcells7 wl7 vdd 0 wordline_load
xenable8 access_b cal_held wlen_n8 vdd 0 wordline_enable
xidle8 wlen_n8 vdd 0 idle_row_load
xrow8 0 0 wlen_n8 wl8 vdd 0 row_driver
xcells8 wl8 vdd 0 wordline_load
xenable9 access_b cal_held wlen_n9 vdd 0 wordline_enable
xidle9 wlen_n9 vdd 0 idle_row_load
xrow9 0 0 wlen_n9 wl9 vdd 0 row_driver
xcells9 wl9 vdd 0 wordline_load
xenable10 access_b cal_held wlen_n10 vdd 0 wordline_enable
xidle10 wlen_n10 vdd 0 idle_row_load
xrow10 0 0 wlen_n10 wl10 vdd 0 row_driver
xcells10 wl10 vdd 0 wordline_load
xenable11 access_b cal_held wlen_n11 vdd 0 wordline_enable
xidle11 wlen_n11 vdd 0 idle_row_load
xrow11 0 0 wlen_n11 wl11 vdd 0 row_driver
xcells11 wl11 vdd 0 wordline_load
xenable12 access_b cal_held wlen_n12 vdd 0 wordline_enable
xidle12 wlen_n12 vdd 0 idle_row_load
xrow12 0 0 wlen_n12 wl12 vdd 0 row_driver
xcells12 wl12 vdd 0 wordline_load
xenable13 access_b cal_held wlen_n13 vdd 0 wordline_enable
xidle13 wlen_n13 vdd 0 idle_row_load
xrow13 0 0 wlen_n13 wl13 vdd 0 row_driver
xcells13 wl13 vdd 0 wordline_load
xenable14 access_b cal_held wlen_n14 vdd 0 wordline_enable
xidle14 wlen_n14 vdd 0 idle_row_load
xrow14 0 0 wlen_n14 wl14 vdd 0 row_driver
xcells14 wl14 vdd 0 wordline_load
xenable15 access_b cal_held wlen_n15 vdd 0 wordline_enable
xidle15 wlen_n15 vdd 0 idle_row_load
xrow15 0 0 wlen_n15 wl15 vdd 0 row_driver
xcells15 wl15 vdd 0 wordline_load
xenable16 access_b cal_held wlen_n16 vdd 0 wordline_enable
xidle16 wlen_n16 vdd 0 idle_row_load
xrow16 0 0 wlen_n16 wl16 vdd 0 row_driver
xcells16 wl16 vdd 0 wordline_load
xenable17 access_b cal_held wlen_n17 vdd 0 wordline_enable
xidle17 wlen_n17 vdd 0 idle_row_load
xrow17 0 0 wlen_n17 wl17 vdd 0 row_driver
xcells17 wl17 vdd 0 wordline_load
xenable18 access_b cal_held wlen_n18 vdd 0 wordline_enable
xidle18 wlen_n18 vdd 0 idle_row_load
xrow18 0 0 wlen_n18 wl18 vdd 0 row_driver
xcells18 wl18 vdd 0 wordline_load
xenable19 access_b cal_held wlen_n19 vdd 0 wordline_enable
xidle19 wlen_n19 vdd 0 idle_row_load
xrow19 0 0 wlen_n19 wl19 vdd 0 row_driver
xcells19 wl19 vdd 0 wordline_load
xenable20 access_b cal_held wlen_n20 vdd 0 wordline_enable
xidle20 wlen_n20 vdd 0 idle_row_load
xrow20 0 0 wlen_n20 wl20 vdd 0 row_driver
xcells20 wl20 vdd 0 wordline_load
xenable21 access_b cal_held wlen_n21 vdd 0 wordline_enable
xidle21 wlen_n21 vdd 0 idle_row_load
xrow21 0 0 wlen_n21 wl21 vdd 0 row_driver
xcells21 wl21 vdd 0 wordline_load
xenable22 access_b cal_held wlen_n22 vdd 0 wordline_enable
xidle22 wlen_n22 vdd 0 idle_row_load
xrow22 0 0 wlen_n22 wl22 vdd 0 row_driver
xcells22 wl22 vdd 0 wordline_load
xenable23 access_b cal_held wlen_n23 vdd 0 wordline_enable
xidle23 wlen_n23 vdd 0 idle_row_load
xrow23 0 0 wlen_n23 wl23 vdd 0 row_driver
xcells23 wl23 vdd 0 wordline_load
xenable24 access_b cal_held wlen_n24 vdd 0 wordline_enable
xidle24 wlen_n24 vdd 0 idle_row_load
xrow24 0 0 wlen_n24 wl24 vdd 0 row_driver
xcells24 wl24 vdd 0 wordline_load
xenable25 access_b cal_held wlen_n25 vdd 0 wordline_enable
xidle25 wlen_n25 vdd 0 idle_row_load
xrow25 0 0 wlen_n25 wl25 vdd 0 row_driver
xcells25 wl25 vdd 0 wordline_load
xenable26 access_b cal_held wlen_n26 vdd 0 wordline_enable
xidle26 wlen_n26 vdd 0 idle_row_load
xrow26 0 0 wlen_n26 wl26 vdd 0 row_driver
xcells26 wl26 vdd 0 wordline_load
xenable27 access_b cal_held wlen_n27 vdd 0 wordline_enable
xidle27 wlen_n27 vdd 0 idle_row_load
xrow27 0 0 wlen_n27 wl27 vdd 0 row_driver
xcells27 wl27 vdd 0 wordline_load
xenable28 access_b cal_held wlen_n28 vdd 0 wordline_enable
xidle28 wlen_n28 vdd 0 idle_row_load
xrow28 0 0 wlen_n28 wl28 vdd 0 row_driver
xcells28 wl28 vdd 0 wordline_load
xenable29 access_b cal_held wlen_n29 vdd 0 wordline_enable
xidle29 wlen_n29 vdd 0 idle_row_load
xrow29 0 0 wlen_n29 wl29 vdd 0 row_driver
xcells29 wl29 vdd 0 wordline_load
xenable30 access_b cal_held wlen_n30 vdd 0 wordline_enable
xidle30 wlen_n30 vdd 0 idle_row_load
xrow30 0 0 wlen_n30 wl30 vdd 0 row_driver
xcells30 wl30 vdd 0 wordline_load
xenable31 access_b cal_held wlen_n31 vdd 0 wordline_enable
xidle31 wlen_n31 vdd 0 idle_row_load
xrow31 0 0 wlen_n31 wl31 vdd 0 row_driver
xcells31 wl31 vdd 0 wordline_load
xenable32 access_b cal_held wlen_n32 vdd 0 wordline_enable
xidle32 wlen_n32 vdd 0 idle_row_load
xrow32 0 0 wlen_n32 wl32 vdd 0 row_driver
xcells32 wl32 vdd 0 wordline_load
xenable33 access_b cal_held wlen_n33 vdd 0 wordline_enable
xidle33 wlen_n33 vdd 0 idle_row_load
xrow33 0 0 wlen_n33 wl33 vdd 0 row_driver
xcells33 wl33 vdd 0 wordline_load
xenable34 access_b cal_held wlen_n34 vdd 0 wordline_enable
xidle34 wlen_n34 vdd 0 idle_row_load
xrow34 0 0 wlen_n34 wl34 vdd 0 row_driver
xcells34 wl34 vdd 0 wordline_load
xenable35 access_b cal_held wlen_n35 vdd 0 wordline_enable
xidle35 wlen_n35 vdd 0 idle_row_load
xrow35 0 0 wlen_n35 wl35 vdd 0 row_driver
xcells35 wl35 vdd 0 wordline_load
xenable36 access_b cal_held wlen_n36 vdd 0 wordline_enable
xidle36 wlen_n36 vdd 0 idle_row_load
xrow36 0 0 wlen_n36 wl36 vdd 0 row_driver
xcells36 wl36 vdd 0 wordline_load
xenable37 access_b cal_held wlen_n37 vdd 0 wordline_enable
xidle37 wlen_n37 vdd 0 idle_row_load
xrow37 0 0 wlen_n37 wl37 vdd 0 row_driver
xcells37 wl37 vdd 0 wordline_load
xenable38 access_b cal_held wlen_n38 vdd 0 wordline_enable
xidle38 wlen_n38 vdd 0 idle_row_load
xrow38 0 0 wlen_n38 wl38 vdd 0 row_driver
xcells38 wl38 vdd 0 wordline_load
xenable39 access_b cal_held wlen_n39 vdd 0 wordline_enable
xidle39 wlen_n39 vdd 0 idle_row_load
xrow39 0 0 wlen_n39 wl39 vdd 0 row_driver
xcells39 wl39 vdd 0 wordline_load

* REPLICA WORDLINE DRIVERS
xreplica0 access_b write_only rwl0 vdd 0 replica_wordline
xreplica_cells0 rwl0 vdd 0 replica_wordline_load
xreplica1 access_b write_only rwl1 vdd 0 replica_wordline
xreplica_cells1 rwl1 vdd 0 replica_wordline_load
xreplica2 access_b write_only rwl2 vdd 0 replica_wordline
xreplica_cells2 rwl2 vdd 0 replica_wordline_load
xreplica3 access_b write_only rwl3 vdd 0 replica_wordline
xreplica_cells3 rwl3 vdd 0 replica_wordline_load
xreplica4 access_b write_only rwl4 vdd 0 replica_wordline
xreplica_cells4 rwl4 vdd 0 replica_wordline_load
xreplica5 access_b write_only rwl5 vdd 0 replica_wordline
xreplica_cells5 rwl5 vdd 0 replica_wordline_load
xreplica6 access_b write_only rwl6 vdd 0 replica_wordline
xreplica_cells6 rwl6 vdd 0 replica_wordline_load
xreplica7 access_b write_only rwl7 vdd 0 replica_wordline
xreplica_cells7 rwl7 vdd 0 replica_wordline_load
xreplica8 access_b write_only rwl8 vdd 0 replica_wordline
xreplica_cells8 rwl8 vdd 0 replica_wordline_load
xreplica9 access_b write_only rwl9 vdd 0 replica_wordline
xreplica_cells9 rwl9 vdd 0 replica_wordline_load
xreplica10 access_b write_only rwl10 vdd 0 replica_wordline
xreplica_cells10 rwl10 vdd 0 replica_wordline_load
xreplica11 access_b write_only rwl11 vdd 0 replica_wordline
xreplica_cells11 rwl11 vdd 0 replica_wordline_load
xreplica12 access_b write_only rwl12 vdd 0 replica_wordline
xreplica_cells12 rwl12 vdd 0 replica_wordline_load
xreplica13 access_b write_only rwl13 vdd 0 replica_wordline
xreplica_cells13 rwl13 vdd 0 replica_wordline_load
xreplica14 access_b write_only rwl14 vdd 0 replica_wordline
xreplica_cells14 rwl14 vdd 0 replica_wordline_load
xreplica15 access_b write_only rwl15 vdd 0 replica_wordline
xreplica_cells15 rwl15 vdd 0 replica_wordline_load
xreplica16 access_b write_only rwl16 vdd 0 replica_wordline
xreplica_cells16 rwl16 vdd 0 replica_wordline_load
xreplica17 access_b write_only rwl17 vdd 0 replica_wordline
xreplica_cells17 rwl17 vdd 0 replica_wordline_load
xreplica18 access_b write_only rwl18 vdd 0 replica_wordline
xreplica_cells18 rwl18 vdd 0 replica_wordline_load
xreplica19 access_b write_only rwl19 vdd 0 replica_wordline
xreplica_cells19 rwl19 vdd 0 replica_wordline_load
xreplica20 access_b write_only rwl20 vdd 0 replica_wordline
xreplica_cells20 rwl20 vdd 0 replica_wordline_load
xreplica21 access_b write_only rwl21 vdd 0 replica_wordline
xreplica_cells21 rwl21 vdd 0 replica_wordline_load
xreplica22 access_b write_only rwl22 vdd 0 replica_wordline
xreplica_cells22 rwl22 vdd 0 replica_wordline_load
xreplica23 access_b write_only rwl23 vdd 0 replica_wordline
xreplica_cells23 rwl23 vdd 0 replica_wordline_load
xreplica24 access_b write_only rwl24 vdd 0 replica_wordline
xreplica_cells24 rwl24 vdd 0 replica_wordline_load
xreplica25 access_b write_only rwl25 vdd 0 replica_wordline
xreplica_cells25 rwl25 vdd 0 replica_wordline_load
xreplica26 access_b write_only rwl26 vdd 0 replica_wordline
xreplica_cells26 rwl26 vdd 0 replica_wordline_load
xreplica27 access_b write_only rwl27 vdd 0 replica_wordline
xreplica_cells27 rwl27 vdd 0 replica_wordline_load
xreplica28 access_b write_only rwl28 vdd 0 replica_wordline
xreplica_cells28 rwl28 vdd 0 replica_wordline_load
xreplica29 access_b write_only rwl29 vdd 0 replica_wordline
xreplica_cells29 rwl29 vdd 0 replica_wordline_load
xreplica30 access_b write_only rwl30 vdd 0 replica_wordline
xreplica_cells30 rwl30 vdd 0 replica_wordline_load
xreplica31 access_b write_only rwl31 vdd 0 replica_wordline
xreplica_cells31 rwl31 vdd 0 replica_wordline_load
xreplica32 access_b write_only rwl32 vdd 0 replica_wordline
xreplica_cells32 rwl32 vdd 0 replica_wordline_load
xreplica33 access_b write_only rwl33 vdd 0 replica_wordline
xreplica_cells33 rwl33 vdd 0 replica_wordline_load
xreplica34 access_b write_only rwl34 vdd 0 replica_wordline
xreplica_cells34 rwl34 vdd 0 replica_wordline_load
xreplica35 access_b write_only rwl35 vdd 0 replica_wordline
xreplica_cells35 rwl35 vdd 0 replica_wordline_load
xreplica36 access_b write_only rwl36 vdd 0 replica_wordline
xreplica_cells36 rwl36 vdd 0 replica_wordline_load
xreplica37 access_b write_only rwl37 vdd 0 replica_wordline
xreplica_cells37 rwl37 vdd 0 replica_wordline_load
xreplica38 access_b write_only rwl38 vdd 0 replica_wordline
xreplica_cells38 rwl38 vdd 0 replica_wordline_load
xreplica39 access_b write_only rwl39 vdd 0 replica_wordline
xreplica_cells39 rwl39 vdd 0 replica_wordline_load

.control
run
set wr_singlescale
set wr_vecnames
wrdata drivers.dat v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21) v(wl22) v(wl23) v(wl24) v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31) v(wl32) v(wl33) v(wl34) v(wl35) v(wl36) v(wl37) v(wl38) v(wl39) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(rwl16) v(rwl17) v(rwl18) v(rwl19) v(rwl20) v(rwl21) v(rwl22) v(rwl23) v(rwl24) v(rwl25) v(rwl26) v(rwl27) v(rwl28) v(rwl29) v(rwl30) v(rwl31) v(rwl32) v(rwl33) v(rwl34) v(rwl35) v(rwl36) v(rwl37) v(rwl38) v(rwl39)
.endc
.end
