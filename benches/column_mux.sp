Secalis column mux, data-line equalization after a read
* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* Columns deselected and the write pass gates off, as between cycles
vrsel rsel_n 0 {vdd}
vpre pre_n 0 pwl(0 {vdd} 100p {vdd} 150p 0)

* SLICE
xmux vdd vdd vdd vdd vdd vdd vdd vdd rsel_n rsel_n rsel_n rsel_n 0 0 0 0 pre_n dl dlb vdd vdd vdd 0 column_mux

* A full-swing split is the worst that the precharge must restore
.ic v(dl)=0 v(dlb)={vdd}
.save v(dl) v(dlb)
.tran 5p 3n uic

.control
run
let split = abs(v(dl) - v(dlb))
meas tran settle when split=0.01 fall=1
let equalize_ps = (settle - 150p) * 1e12
echo "equalize_ps = $&equalize_ps"
.endc
.end
