cdac_step: sampling order and MSB settling of the two DAC sides
* ----------------------------------------------------------------------------
* cdac_step.sp  Sampling order and MSB settling, development deck
* ----------------------------------------------------------------------------
* Not a sign-off bench. Run by hand from benches/, at slow by default.
* Times are taken from the 50 % crossing of track or up7 at the cdac pins,
* so the logic's clock-to-output delay comes on top of the settling time.

.param vdd=1.62
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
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

* +0.5 V differential
Vinp  inp_source  0 0.85
Rinp  inp_source  vinp 1k
Vinn  inn_source  0 0.35
Rinn  inn_source  vinn 1k

* Idle until 20 ns, track from 20 ns to 60 ns (edge 2), bit 7 decided at
* 80 ns (edge 3). rest carries up and dn of bits 6 to 1.
Vtrack_source track_source 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
Vrest_source  rest_source  0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vup7_source   up7_source   0 pwl(0 {vdd} 20n {vdd} 20.1n 0 80n 0 80.1n {vdd})
Xtrack_driver track_source track vdd 0 driver
Xrest_driver  rest_source  rest  vdd 0 driver
Xup7_driver   up7_source   up7   vdd 0 driver
Xdn7_driver   rest_source  dn7   vdd 0 driver

* ----------------------------------------------------------------------------
* DAC sides
* ----------------------------------------------------------------------------
* The N side takes up and dn swapped.

Xside_p vinp top_p vrefp vcm vrefn track up7 rest rest rest rest rest rest dn7 rest rest rest rest rest rest vdd 0 cdac
Xside_n vinn top_n vrefp vcm vrefn track dn7 rest rest rest rest rest rest up7 rest rest rest rest rest rest vdd 0 cdac

* comparator held in reset, as while the DAC settles, untrimmed
Vlow          low_source 0 0
Xclock_driver low_source clk_cmp vdd 0 driver
Xtrim_driver  low_source trim    vdd 0 driver
Xcomparator   top_n top_p clk_cmp trim trim trim trim trim outp outn vdd 0 comparator

.control
set num_threads=1
option klu
save v(vdd) v(track) v(up7) v(top_p) v(top_n) v(vinp) v(xside_p.xtop.gate) v(xside_p.boot) v(xside_p.xbit7.gate_input) v(xside_p.xbit7.gate_vcm) v(xside_p.xbit7.gate_refp) v(xside_p.plate7)
tran 10p 100n 0 20p

let half = v(vdd)[0] / 2

* one second, later than any time in the run
let never = 1

* end of tracking, first crossings after track falls
* The input NMOS halves count as open once the gate line is below vin + vdd/2.
let after_track = time gt 55n
let track_fall = vecmin(time + never * ((v(track) gt half) + (1 - after_track)))
let from_track = time gt track_fall
let top_open = vecmin(time + never * ((v(xside_p.xtop.gate) gt half) + (1 - from_track))) - track_fall
let boot_open = vecmin(time + never * ((v(xside_p.boot) gt (v(vinp) + half)) + (1 - from_track))) - track_fall
let pmos_open = vecmin(time + never * ((v(xside_p.xbit7.gate_input) lt half) + (1 - from_track))) - track_fall
let vcm_close = vecmin(time + never * ((v(xside_p.xbit7.gate_vcm) lt half) + (1 - from_track))) - track_fall

* MSB step, last time outside 0.25 LSB of the value at the end of the run
let after_up = time gt 75n
let up_rise = vecmin(time + never * ((v(up7) lt half) + (1 - after_up)))
let residue = v(top_p) - v(top_n)
let final = residue[length(residue) - 1]
let sampled = mean(residue * (time gt (up_rise - 2n)) * (time lt up_rise)) / mean((time gt (up_rise - 2n)) * (time lt up_rise))
let attenuation = abs(final - sampled) / 0.6
let tolerance = 0.25 * 9.375e-3 * attenuation
let outside = abs(residue - final) gt tolerance
let msb_settle = vecmax(time * outside * (time gt up_rise)) - up_rise

* in ns
let top_open = 1e9 * top_open
let boot_open = 1e9 * boot_open
let pmos_open = 1e9 * pmos_open
let vcm_close = 1e9 * vcm_close
let msb_settle = 1e9 * msb_settle
echo "top_open_ns = $&top_open"
echo "input_nmos_open_ns = $&boot_open"
echo "input_pmos_open_ns = $&pmos_open"
echo "vcm_close_ns = $&vcm_close"
echo "attenuation = $&attenuation"
echo "msb_settle_ns = $&msb_settle"
quit
.endc
.end
