cdac_step: sampling order, MSB settling and restart of tracking on two DAC sides
* ----------------------------------------------------------------------------
* cdac_step.sp  DAC sampling order and MSB settling, development deck
* ----------------------------------------------------------------------------
* Not a sign-off bench. Run by hand with ngspice -b from benches/. The lines
* below the title set the slow corner (ss, high R and C, 1.62 V, -40 C). For
* the fast corner, replace ss by ff, high by low, 1.62 by 1.98 and -40 by 125.
* Times are taken from the 50 % crossing of track or dn7 at the cdac pins,
* so the logic's clock-to-output delay comes on top of the settling time.

.param vdd=1.62
.temp -40
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice

.include ../circuits/bootstrap.sp
.include ../circuits/bottom_switch.sp
.include ../circuits/top_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/trim_bank.sp
.include ../circuits/comparator.sp

* ----------------------------------------------------------------------------
* Bench cells
* ----------------------------------------------------------------------------

.subckt driver in out vdd vss
Xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends driver

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vdd   vdd         0 {vdd}
Vrefp refp_source 0 1.2
Rrefp refp_source vrefp 50
Vcm   cm_source   0 0.6
Rcm   cm_source   vcm 50
Vrefn refn_source 0 0
Rrefn refn_source vrefn 50

* -0.6 V differential, which the MSB step brings back near VCM as a whole
* conversion would, then +1.1 V, so that the P side's MSB plate climbs from
* VREFN to 1.15 V when tracking restarts
Vinp  inp_source  0 pwl(0 0.3 100n 0.3 110n 1.15)
Rinp  inp_source  vinp 1k
Vinn  inn_source  0 pwl(0 0.9 100n 0.9 110n 0.05)
Rinn  inn_source  vinn 1k

* Idle until 20 ns (edge 0), track to 60 ns (edge 2), MSB decided at 80 ns
* (edge 3), tracking again at 120 ns (edge 10 of a shortened conversion)
Vtrack_source track_source 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd})
Vpark_source  park_source  0 pwl(0 {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd})
Vdn7_source   dn7_source   0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0)
Vlow          low_source   0 0
Xtrack_driver track_source track vdd 0 driver
Xpark_driver  park_source  park  vdd 0 driver
Xdn7_driver   dn7_source   dn7   vdd 0 driver
Xrest_driver  low_source   rest  vdd 0 driver
Cw_track      track        0 25f
Cw_park       park         0 25f
Cw_dn7        dn7          0 25f
Cw_rest       rest         0 25f

* ----------------------------------------------------------------------------
* DAC sides
* ----------------------------------------------------------------------------
* The N side takes up and dn swapped. Bits 6 to 1 stay at VCM.

Xside_p vinp top_p vrefp vcm vrefn track park rest rest rest rest rest rest rest
+ dn7 rest rest rest rest rest rest vdd 0 cdac
Xside_n vinn top_n vrefp vcm vrefn track park dn7 rest rest rest rest rest rest
+ rest rest rest rest rest rest rest vdd 0 cdac

* comparator held in reset, as while the DAC settles, untrimmed
Xclock_driver low_source clk_cmp vdd 0 driver
Xtrim_driver  low_source trim    vdd 0 driver
Xcomparator   top_n top_p clk_cmp trim trim trim trim trim outp outn vdd 0 comparator

.control
set num_threads=1
option klu
save v(vdd) v(track) v(dn7) v(top_p) v(top_n) v(vinp) v(vinn)
+ v(xside_p.xtop.gate) v(xside_p.boot) v(xside_n.boot)
+ v(xside_p.xbit7.gate_input) v(xside_p.xbit7.gate_vcm) v(xside_n.xbit7.gate_vcm)
+ v(xside_p.plate7) v(xside_n.plate7)
tran 10p 135n 0 20p

let half = v(vdd)[0] / 2

* one second, later than any time in the run
let never = 1

* ----------------------------------------------------------------------------
* End of tracking
* ----------------------------------------------------------------------------
* First crossings after track falls. The input NMOS halves count as open
* once the gate line is below vin + vdd/2.

let after_track = (time gt 59n) * (time lt 79n)
let track_fall = vecmin(time + never * ((v(track) gt half) + (1 - after_track)))
let from_track = (time gt track_fall) * (time lt 79n)
let top_open = vecmin(time + never * ((v(xside_p.xtop.gate) gt half) + (1 - from_track))) - track_fall
let boot_open = vecmin(time + never * ((v(xside_p.boot) gt (v(vinp) + half)) + (1 - from_track))) - track_fall
let pmos_open = vecmin(time + never * ((v(xside_p.xbit7.gate_input) lt half) + (1 - from_track))) - track_fall
let vcm_close = vecmin(time + never * ((v(xside_p.xbit7.gate_vcm) lt half) + (1 - from_track))) - track_fall

* ----------------------------------------------------------------------------
* MSB step
* ----------------------------------------------------------------------------
* The P side's MSB plate goes to VREFN and the N side's to VREFP. Settled
* means within 0.25 LSB, scaled by the attenuation, of the value just before
* the next bit would switch at 100 ns.

let after_step = (time gt 79n) * (time lt 100n)
let step_rise = vecmin(time + never * ((v(dn7) lt half) + (1 - after_step)))
let before_step = (time gt (step_rise - 2n)) * (time lt step_rise)
let end_window = (time gt 99n) * (time lt 100n)
let residue = v(top_p) - v(top_n)
let final = mean(residue * end_window) / mean(end_window)
let sampled = mean(residue * before_step) / mean(before_step)
let attenuation = abs(final - sampled) / 0.6
let tolerance = 0.25 * 9.375e-3 * attenuation
let window = (time gt step_rise) * (time lt 100n)
let outside = abs(residue - final) gt tolerance
let msb_settle = vecmax(time * outside * window) - step_rise

* sampled residue, settled to the same tolerance after the plates reach VCM
let tracked = (time gt track_fall) * (time lt step_rise)
let sample_settle = vecmax(time * (abs(residue - sampled) gt tolerance) * tracked) - track_fall

* overshoot beyond the final value, in the direction of each step
let final_p = mean(v(xside_p.plate7) * end_window) / mean(end_window)
let final_n = mean(v(xside_n.plate7) * end_window) / mean(end_window)
let sampled_p = mean(v(xside_p.plate7) * before_step) / mean(before_step)
let sampled_n = mean(v(xside_n.plate7) * before_step) / mean(before_step)
let overshoot_p = vecmax((final_p - v(xside_p.plate7)) * window)
let overshoot_n = vecmax((v(xside_n.plate7) - final_n) * window)
let plate_overshoot = 1e3 * (overshoot_p + overshoot_n + abs(overshoot_p - overshoot_n)) / 2
let residue_overshoot = 1e3 * vecmax((final - residue) * window)

* Excursion against each step. The VCM switch's channel charge lands on the
* floating plate in the break-before-make gap, alike on both sides, so a
* plate first dips by some tens of mV while the residue does not.
let reverse_p = vecmax((v(xside_p.plate7) - sampled_p) * window)
let reverse_n = vecmax((sampled_n - v(xside_n.plate7)) * window)
let plate_reverse = 1e3 * (reverse_p + reverse_n + abs(reverse_p - reverse_n)) / 2
let residue_reverse = 1e3 * vecmax((residue - sampled) * window)

* ----------------------------------------------------------------------------
* Restart of tracking
* ----------------------------------------------------------------------------
* dn7 falls as track rises. VCM must stay off while the plates go from the
* references to the input, and the input NMOS must hold at most vdd across
* its gate while the P side's plate climbs from VREFN to 1.15 V.

let restart = (time gt 119n) * (time lt 135n)
let vcm_glitch_p = vecmax(v(xside_p.xbit7.gate_vcm) * restart)
let vcm_glitch_n = vecmax(v(xside_n.xbit7.gate_vcm) * restart)
let vcm_glitch = (vcm_glitch_p + vcm_glitch_n + abs(vcm_glitch_p - vcm_glitch_n)) / 2
let gate_to_plate = vecmax((v(xside_p.boot) - v(xside_p.plate7)) * restart)
let gate_to_input = vecmax((v(xside_p.boot) - v(vinp)) * restart)
let input_gate_excess = (gate_to_plate + gate_to_input + abs(gate_to_plate - gate_to_input)) / 2 - v(vdd)[0]

* in ns and mV
let top_open = 1e9 * top_open
let boot_open = 1e9 * boot_open
let pmos_open = 1e9 * pmos_open
let vcm_close = 1e9 * vcm_close
let sample_settle = 1e9 * sample_settle
let msb_settle = 1e9 * msb_settle
echo "top_open_ns = $&top_open"
echo "input_nmos_open_ns = $&boot_open"
echo "input_pmos_open_ns = $&pmos_open"
echo "vcm_close_ns = $&vcm_close"
echo "sample_settle_ns = $&sample_settle"
echo "attenuation = $&attenuation"
echo "msb_settle_ns = $&msb_settle"
echo "plate_overshoot_mv = $&plate_overshoot"
echo "residue_overshoot_mv = $&residue_overshoot"
echo "plate_reverse_mv = $&plate_reverse"
echo "residue_reverse_mv = $&residue_reverse"
echo "vcm_glitch_v = $&vcm_glitch"
echo "input_gate_excess_v = $&input_gate_excess"
quit
.endc
.end
