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
.param ripple      = 0
.param conversions = 8
.include adc_setup.sp
.include adc_eight.sp

* ----------------------------------------------------------------------------
* Supply with ripple
* ----------------------------------------------------------------------------

vvdd vdd_source 0 pulse({ripple_mid - ripple * 50m} {ripple_mid + ripple * 50m}
+ {t0 + 39n} 1n 1n 150.5n {5 * period})
rvdd vdd_source vdd 0.5

.option klu
.tran 0.1n {t0 + 1650n} 0 0.5n

.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata codes_clean.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
alterparam ripple = 1
reset
run
wrdata codes_rise.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
alterparam ripple = -1
reset
run
wrdata codes_fall.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
quit
.endc

.end
