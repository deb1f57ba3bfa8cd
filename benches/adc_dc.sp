adc_dc: eight DC inputs, back-to-back conversions, power
* ----------------------------------------------------------------------------
* adc_dc.sp  Eight DC inputs converted back to back
* ----------------------------------------------------------------------------

.param vlogic = {vdd}
.param conversions = 8
.include adc_setup.sp
.include adc_eight.sp

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5

* ----------------------------------------------------------------------------
* Power over the eight whole conversions
* ----------------------------------------------------------------------------

* Bench probe: power delivered by the vdd, vrefp and vcm sources, in uW
bpower power 0 v = '-1e6 * (v(vdd_source) * i(vvdd) + v(vrefp_source) * i(vvrefp) + v(vcm_source) * i(vvcm))'
rpower power 0 1meg
.meas tran power_uw avg v(power) from={t0} to={t0 + 1600n}

.option klu
.tran 0.1n {t0 + 1650n} 0 {tmax}

.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.save v(power)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
wrdata strobes.txt v(vdd) v(clk) v(xadc.clk_cmp) v(xadc.cmp) v(xadc.cmp_b) v(xadc.top_p) v(xadc.top_n) v(xadc.track) v(xadc.park) v(xadc.up7) v(xadc.up6) v(xadc.up5) v(xadc.up4) v(xadc.up3) v(xadc.up2) v(xadc.up1) v(xadc.dn7) v(xadc.dn6) v(xadc.dn5) v(xadc.dn4) v(xadc.dn3) v(xadc.dn2) v(xadc.dn1)
quit
.endc

.end
