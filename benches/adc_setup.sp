* ----------------------------------------------------------------------------
* adc_setup.sp  Clock, reset and references of the converter benches
* ----------------------------------------------------------------------------
* The deck that includes this file gives vdd, vlogic (the level of clk,
* rst_n, start and trim) and conversions, the number of back-to-back
* conversions that start holds. Conversion k starts at t0 + k * 200 ns.
* Every deck runs .tran with tmax and writes its strobe record with the
* vectors below.

.include ../circuits/cdac.sp
.include ../circuits/comparator.sp
.include ../circuits/sar_adc.sp
.include ../build/logic/sar_logic.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param period = 20n
.param t0     = 130n
.param lsb    = 9.375m

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* The latch regenerates from microvolts within a few hundred picoseconds of
* a strobe, and a 0.5 ns step skipped it: decisions came out wrong and the
* latch rang. vfine puts a breakpoint every fine_step for 2.5 ns after each
* falling clock edge, and ngspice restarts with a short step at each one.
* Elsewhere the step is held to tmax. adc_accuracy.py halves both.

.param tmax = 0.5n
.param fine_step = 0.25n

vfine fine 0 pwl(0 0 {fine_step} 0 {2*fine_step} 0 {3*fine_step} 0 {4*fine_step} 0
+ {5*fine_step} 0 {6*fine_step} 0 {7*fine_step} 0 {8*fine_step} 0 {9*fine_step} 0
+ {10*fine_step} 0 {period} 0) td={period} r=0
rfine fine 0 1k

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

vvrefp vrefp_source 0 1.2
rvrefp vrefp_source vrefp 50
vvrefn vrefn_source 0 0
rvrefn vrefn_source vrefn 50
vvcm   vcm_source   0 0.6
rvcm   vcm_source   vcm 50

* ----------------------------------------------------------------------------
* Clock, reset and start
* ----------------------------------------------------------------------------
* Reset is released at 45 ns, start rises at 125 ns after three idle cycles
* and falls inside the last conversion, so exactly that many run.

vclk   clk_source 0 pulse(0 {vlogic} 10n 0.2n 0.2n 9.8n {period})
rclk   clk_source clk 50
vrst   rst_source 0 pwl(0 0 45n 0 45.5n {vlogic})
rrst   rst_source rst_n 1k
vstart start_source 0 pwl(0 0 125n 0 125.5n {vlogic} {t0 + conversions * 200n - 100n} {vlogic}
+ {t0 + conversions * 200n - 99.5n} 0)
rstart start_source start 1k

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

cload7 code7 0 10f
cload6 code6 0 10f
cload5 code5 0 10f
cload4 code4 0 10f
cload3 code3 0 10f
cload2 code2 0 10f
cload1 code1 0 10f
cload0 code0 0 10f
cloadd done  0 10f

* ----------------------------------------------------------------------------
* Strobe record
* ----------------------------------------------------------------------------

.save v(vdd) v(clk) v(xadc.clk_cmp) v(xadc.cmp) v(xadc.cmp_b) v(xadc.top_p) v(xadc.top_n) v(xadc.track) v(xadc.park)
+ v(xadc.up7) v(xadc.up6) v(xadc.up5) v(xadc.up4) v(xadc.up3) v(xadc.up2) v(xadc.up1)
+ v(xadc.dn7) v(xadc.dn6) v(xadc.dn5) v(xadc.dn4) v(xadc.dn3) v(xadc.dn2) v(xadc.dn1)
