Secalis bitline precharge, restore after a full-swing split
* SUPPLY AND PRE_N
vdd vdd 0 {vdd}
vpre pre_n 0 pwl(0 {vdd} 100p {vdd} 150p 0)

* PRECHARGE AND COLUMN LOAD
* 12 fF a line stands for a 16-cell column with its wiring
xpre bl blb pre_n vdd precharge
cbl bl 0 12f
cblb blb 0 12f

* A write leaves the widest split that the precharge must restore
.ic v(bl)=0 v(blb)={vdd}
.save v(bl) v(blb) v(vdd)
.tran 5p 3n uic

.control
run
let target = 0.95 * v(vdd)[0]
meas tran level when v(bl)=$&target rise=1
let restore_ps = (level - 125p) * 1e12
echo "restore_ps = $&restore_ps"
.endc
.end
