adc_ripple: eight DC inputs without ripple, then with each ripple polarity
* ----------------------------------------------------------------------------
* adc_ripple.sp  Code shift under supply ripple
* ----------------------------------------------------------------------------
* The shared rail is ripple_mid with a 100 mV peak-to-peak square wave of
* 1 ns edges. Its phase is set again in every conversion so that one edge falls
* at 39.5 ns, just before the sampling edge, and the next half a 3.3 MHz period
* (151.5 ns) later at 191 ns, just after the bit-0 strobe. The same
* conversions run three times in one ngspice session: without ripple, with a
* rising edge first and with a falling edge first. They run one after another
* because one converter run holds about 2 GB, and three side by side at every
* corner exhausted the memory of a 24 GB machine.

.param vlogic      = {ripple_mid}
.param conversions = 8
.include adc_setup.sp
.include adc_eight.sp

* ----------------------------------------------------------------------------
* Supply with ripple
* ----------------------------------------------------------------------------

vvdd vdd_source 0 pulse({ripple_mid} {ripple_mid} {t0 + 39n} 1n 1n 150.5n {5 * period})
rvdd vdd_source vdd 0.5

.option klu
.tran 0.1n {t0 + 1650n} 0 {tmax}

.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd_source)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* made before the first analysis, so they live in the constant plot
let middle = 0
let low    = 0
let high   = 0

run
wrdata codes_clean.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
wrdata strobes_clean.txt v(vdd) v(clk) v(xadc.clk_cmp) v(xadc.cmp) v(xadc.cmp_b) v(xadc.top_p) v(xadc.top_n) v(xadc.track) v(xadc.park) v(xadc.up7) v(xadc.up6) v(xadc.up5) v(xadc.up4) v(xadc.up3) v(xadc.up2) v(xadc.up1) v(xadc.dn7) v(xadc.dn6) v(xadc.dn5) v(xadc.dn4) v(xadc.dn3) v(xadc.dn2) v(xadc.dn1)

* The ripple is switched on with alter, which keeps the expanded netlist.
* alterparam and reset would expand it again, about 100 s a run. The
* timing is that of the pulse above (t0 + 39 ns, five clock periods).
let middle = v(vdd_source)[0]
let low    = middle - 0.05
let high   = middle + 0.05
alter @vvdd[pulse] = [ $&low $&high 169n 1n 1n 150.5n 100n ]
run
wrdata codes_rise.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
wrdata strobes_rise.txt v(vdd) v(clk) v(xadc.clk_cmp) v(xadc.cmp) v(xadc.cmp_b) v(xadc.top_p) v(xadc.top_n) v(xadc.track) v(xadc.park) v(xadc.up7) v(xadc.up6) v(xadc.up5) v(xadc.up4) v(xadc.up3) v(xadc.up2) v(xadc.up1) v(xadc.dn7) v(xadc.dn6) v(xadc.dn5) v(xadc.dn4) v(xadc.dn3) v(xadc.dn2) v(xadc.dn1)
alter @vvdd[pulse] = [ $&high $&low 169n 1n 1n 150.5n 100n ]
run
wrdata codes_fall.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
wrdata strobes_fall.txt v(vdd) v(clk) v(xadc.clk_cmp) v(xadc.cmp) v(xadc.cmp_b) v(xadc.top_p) v(xadc.top_n) v(xadc.track) v(xadc.park) v(xadc.up7) v(xadc.up6) v(xadc.up5) v(xadc.up4) v(xadc.up3) v(xadc.up2) v(xadc.up1) v(xadc.dn7) v(xadc.dn6) v(xadc.dn5) v(xadc.dn4) v(xadc.dn3) v(xadc.dn2) v(xadc.dn1)
quit
.endc

.end
