Secalis sense amplifier, delay from SAE to DOUT at the smallest split
.param tedge=50p split=60m

* SUPPLY
vdd vdd 0 {vdd}

* SAE AND DATA LINES
* A first decision with DLB high leaves Q low, then the split flips during the reset phase
* and the second decision must raise DOUT.
vsae sae 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 3n {vdd} {3n+tedge} 0 5n 0 {5n+tedge} {vdd})
vdl dl 0 pwl(0 {vdd-split} 4n {vdd-split} {4n+tedge} {vdd})
vdlb dlb 0 pwl(0 {vdd} 4n {vdd} {4n+tedge} {vdd-split})

* TRIM AT MID CODE, CAL LOW
vtrim4 trim4 0 {vdd}
vtrim trim 0 0

* AMPLIFIER
xamp dl dlb sae 0 trim trim trim trim trim4 q dout vdd 0 sense_amp
* DOUT load, a buffer input and its wire
cdout dout 0 10f

.save v(sae) v(q) v(dout)
* The run goes on to 8 ns, 3 ns after the second SAE edge, so that a decision just over the
* 2 ns limit is still measured.
.tran 5p 8n

.meas tran fire when v(sae)={vdd/2} rise=2
.meas tran out when v(dout)={vdd/2} rise=1 td=5n
.meas tran decide_ps param='(out - fire) * 1e12'
.end
