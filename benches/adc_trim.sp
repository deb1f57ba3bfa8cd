adc_trim: trim polarity on the converter, zero input at trim +15 and -15
* ----------------------------------------------------------------------------
* adc_trim.sp  Trim polarity on the whole converter
* ----------------------------------------------------------------------------
* Both inputs sit at VCM. The first conversion runs at trim +15 (trim4 = 0),
* which raises the comparator's trip point and must give a code below 128,
* the second at trim -15 (trim4 = 1), which must give a code of 128 or more.
* trim4 changes just after edge 10 of the first conversion, before the
* second one's first strobe.

.param vlogic = {vdd}
.param conversions = 2
.include adc_setup.sp

* ----------------------------------------------------------------------------
* Supply, inputs and trim
* ----------------------------------------------------------------------------

vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5

vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source vinp 1k
rinn inn_source vinn 1k

vmag   mag_source   0 {vlogic}
rmag   mag_source   trim_magnitude 1k
vtrim4 trim4_source 0 pwl(0 0 {t0 + 205n} 0 {t0 + 205.5n} {vlogic})
rtrim4 trim4_source trim4 1k

xadc vinp vinn vrefp vrefn vcm clk rst_n start
+ trim4 trim_magnitude trim_magnitude trim_magnitude trim_magnitude
+ code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 sar_adc

.option klu
.tran 0.1n {t0 + 450n} 0 {tmax}

.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
quit
.endc

.end
