* Control edges of a write at the column slice, at 1.08 V. benches/write_margin.sp drives its slice
* with one set at every corner, so each edge takes the corner that is worst for the write, with 16 to
* 21 ps to spare and the pulse 4% short. benches/write_timing.sp holds them to the macro's own edges.
* Edges are 10% to 90%, and times are taken at 50%.

* PRECHARGE RELEASE
.param t_pre=0.1n edge_pre=0.13n
.param pre_gap=0.42n

* WORDLINE
.param t_wl={t_pre+pre_gap} edge_wl=0.12n pulse_wl=3.65n edge_wl_fall=0.085n
.param t_close={t_wl+pulse_wl}

* WRITE DRIVER AND PASS GATE
* WEN and WSEL are placed from the wordline's edges, against which the write is decided
.param wen_lead=0.06n edge_wen=0.31n wen_fall_lead=0.15n
.param wsel_lag=0.185n edge_wsel=0.17n wsel_fall_lag=0.11n
