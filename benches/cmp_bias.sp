cmp_bias: I/gm of the comparator input pair during integration
* ----------------------------------------------------------------------------
* cmp_bias.sp  Operating point of the comparator input pair
* ----------------------------------------------------------------------------
* The pair is biased as it is halfway through integration at the trip point.
* clk is held high, so the tail conducts, both inputs sit at VCM (the trip
* point at code 0 lies within 0.1 mV of it, see cmp_trim), and both
* integration nodes are held 0.3 V below vdd, halfway to where the latch
* fires. The hold sources are ideal because they stand in for the node
* capacitances, which carry the pair's current during integration. I/gm is
* read from the operating point as @m...[id] over @m...[gm] of Xinput_p.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/trim_bank.sp
.include ../circuits/comparator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.6 hold=0.3

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd      vdd        0 {vdd}
Vcm      vcm_source 0 {vcm}
Rinp     vcm_source inp 1k
Rinn     vcm_source inn 1k
Vclk     clk_source 0 {vdd}
Rclk     clk_source clk 1k
Vtrim    trim       0 0
Vhold_p  xdut.integ_p 0 {vdd-hold}
Vhold_n  xdut.integ_n 0 {vdd-hold}

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
* cmp_load is the flip-flop input that each output drives in the converter.

.subckt cmp_load d vdd vss
Xflop vss d vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends cmp_load

Xdut   inp inn clk trim trim trim trim trim outp outn vdd 0 comparator
Xloadp outp vdd 0 cmp_load
Xloadn outn vdd 0 cmp_load

* The SR latch is steered to outp low at the operating point.
.nodeset v(outp)=0

.control
set num_threads=1
op
let id    = @m.xdut.xinput_p.msky130_fd_pr__nfet_01v8_lvt[id]
let gm    = @m.xdut.xinput_p.msky130_fd_pr__nfet_01v8_lvt[gm]
let ratio = 1000*id/gm
let id_ua = 1e6*id
let tail  = v(xdut.tail)
let supply = v(vdd)
echo "input pair at mid integration: id $&id_ua uA, tail node $&tail V, vdd $&supply V"

* a failed operating point gives no figure
if ratio > 10 & ratio < 300
  echo "i_over_gm_mv = $&ratio"
else
  echo "cmp_bias: I/gm of $&ratio mV is outside 10 mV to 300 mV, no figure"
end
quit
.endc

.end
