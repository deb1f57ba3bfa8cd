top_leak: differential top-plate droop after sampling a full-scale input
* ----------------------------------------------------------------------------
* top_leak.sp  Top-plate droop with the top switches off
* ----------------------------------------------------------------------------
* Two conversions, at the centres of codes 10 and 245. After each sample
* every bottom plate sits at VCM and nothing switches, so the top plates
* move only by leakage. The droop is read from 6 ns to 25 ns after track
* falls, since at slow the plates are still settling by 0.1 mV at 4 ns.

.param vdd=1.98
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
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

* -1.1016 V, then +1.1016 V from 85 ns
Vinp  inp_source  0 pwl(0 0.0492 85n 0.0492 85.5n 1.1508)
Rinp  inp_source  vinp 1k
Vinn  inn_source  0 pwl(0 1.1508 85n 1.1508 85.5n 0.0492)
Rinn  inn_source  vinn 1k

* idle, track 10 ns to 50 ns, hold to 80 ns, idle, track 90 ns to 130 ns,
* hold to 160 ns. Every up and dn line stays low, so the bottom plates sit
* at VCM whenever they do not track.
Vtrack_source track_source 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0)
Vpark_source  park_source  0 pwl(0 {vdd} 50n {vdd} 50.1n 0 80n 0 80.1n {vdd} 130n {vdd} 130.1n 0)
Xtrack_driver track_source track vdd 0 driver
Xpark_driver  park_source  park  vdd 0 driver

* ----------------------------------------------------------------------------
* DAC sides
* ----------------------------------------------------------------------------

Xside_p vinp top_p vrefp vcm vrefn track park 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cdac
Xside_n vinn top_n vrefp vcm vrefn track park 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cdac

* comparator held in reset, so its leakage loads the plates as in a conversion
Xcomparator top_n top_p 0 0 0 0 0 0 outp outn vdd 0 comparator

.control
set num_threads=1
option klu
save v(top_p) v(top_n)
tran 10p 160n 0 50p

* mean residue over 0.5 ns at each end of the two 19 ns windows
let residue = v(top_p) - v(top_n)
let start_1 = (time gt 56n) * (time lt 56.5n)
let end_1   = (time gt 74.5n) * (time lt 75n)
let start_2 = (time gt 136n) * (time lt 136.5n)
let end_2   = (time gt 154.5n) * (time lt 155n)
let droop_1 = abs(mean(residue * end_1) / mean(end_1) - mean(residue * start_1) / mean(start_1))
let droop_2 = abs(mean(residue * end_2) / mean(end_2) - mean(residue * start_2) / mean(start_2))
let sampled_1 = mean(residue * start_1) / mean(start_1)
let sampled_2 = mean(residue * start_2) / mean(start_2)
let droop = 1000 * (droop_1 + droop_2 + abs(droop_1 - droop_2)) / 2

* the two samples must be full scale of opposite signs
if (sampled_1 gt 0.9) & (sampled_2 lt -0.9)
  echo "droop_mv = $&droop"
end
quit
.endc
.end
