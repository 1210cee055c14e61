Secalis write driver, write line fall into a column's write pass gate and bitline
.param tedge=50p

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* A write of 0 pulls WD down, then after a precharge a write of 1 pulls WDB down.
vpre pre_n 0 pwl(0 0 200p 0 {200p+tedge} {vdd} 1.6n {vdd} {1.6n+tedge} 0 2.5n 0 {2.5n+tedge} {vdd})
vwen wen 0 pwl(0 0 300p 0 {300p+tedge} {vdd} 1.5n {vdd} {1.5n+tedge} 0 2.6n 0 {2.6n+tedge} {vdd})
vdin din 0 pwl(0 0 1.8n 0 {1.8n+tedge} {vdd})

* DRIVER
xdriver din wen pre_n wd wdb vdd 0 write_driver

* COLUMN LOAD
* The selected column's write pass gates (1u/0.13u, WSEL high) into its bitlines. C_BL is the
* model's 11.4 to 11.7 fF a column, taken as 12 fF. The three columns not selected hang their
* pass gates' drains on WD and WDB, and cwire is WD's wiring in the extracted column_mux.
xpass wd vdd bl 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpassb wdb vdd blb 0 sg13_lv_nmos w=1u l=0.13u ng=1
cbl bl 0 12f
cblb blb 0 12f
xoff1 wd 0 vdd 0 sg13_lv_nmos w=1u l=0.13u ng=1
xoff2 wd 0 vdd 0 sg13_lv_nmos w=1u l=0.13u ng=1
xoff3 wd 0 vdd 0 sg13_lv_nmos w=1u l=0.13u ng=1
xoffb1 wdb 0 vdd 0 sg13_lv_nmos w=1u l=0.13u ng=1
xoffb2 wdb 0 vdd 0 sg13_lv_nmos w=1u l=0.13u ng=1
xoffb3 wdb 0 vdd 0 sg13_lv_nmos w=1u l=0.13u ng=1
cwire wd 0 4.3f
cwireb wdb 0 4.3f
.ic v(bl)={vdd} v(blb)={vdd}

.save v(wen) v(wd) v(wdb) v(bl) v(blb)
.tran 5p 3.6n

.meas tran wen_first when v(wen)={vdd/2} rise=1
.meas tran wd_low when v(wd)={0.1*vdd} fall=1
.meas tran wen_second when v(wen)={vdd/2} rise=2
.meas tran wdb_low when v(wdb)={0.1*vdd} fall=1
.meas tran wd_fall_ps param='(wd_low - wen_first) * 1e12'
.meas tran wdb_fall_ps param='(wdb_low - wen_second) * 1e12'
.meas tran write_fall_ps param='max(wd_fall_ps, wdb_fall_ps)'
.end
