Secalis model bench, sense amplifier noise at its integration bias point

* secalis/model_bench.py places the corner's header and cells above these lines.
* ngspice has no periodic noise analysis, so the clocked amplifier is held at a static point with
* SAE high and both inputs at the precharge level, and .noise gives its input-referred density there.

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
vcommon common 0 {vdd}
vin dl common dc 0 ac 1
rdlb common dlb 1
rsae vdd sae 300
rcal cal 0 500
rtrim_high vdd trim_high 1k
rtrim_low trim_low 0 1k

* INTEGRATION BIAS
* During integration INT and INTB fall from the supply towards the point where the latch takes
* over. Large inductors hold them there at DC and leave them free at every analysed frequency.
vhold hold 0 {vdd-0.3}
lhold_int hold xamp.int 1
lhold_intb hold xamp.intb 1

* PAIR PROBE
* One input device of the pair's size at the pair's bias, for its overdrive and threshold
eprobe probe_source 0 xamp.tail 0 1
xprobe hold common probe_source 0 sg13_lv_nmos w=4.8u l=0.5u ng=2

* AMPLIFIER
xamp dl dlb sae cal trim_high trim_high trim_high trim_high trim_low q dout vdd 0 sense_amp
cwire dout 0 10f
xload next dout vdd 0 sg13g2_buf_1

.csparam noise_top={noise_top}

.control
op
print v(xamp.int) v(xamp.intb) v(xamp.lat) v(xamp.latb) v(xamp.tail)
print @n.xprobe.nsg13_lv_nmos[gm] @n.xprobe.nsg13_lv_nmos[ids] @n.xprobe.nsg13_lv_nmos[vth]

* The band ends at 1/(2 T) for an integration window T
noise v(xamp.int, xamp.intb) vin dec 10 1meg $&noise_top
print inoise_total onoise_total
.endc
.end
