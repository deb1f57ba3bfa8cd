switch_ron: on-resistance of the input gates, reference switches and top switch
* ----------------------------------------------------------------------------
* switch_ron.sp  On-resistance of the DAC switches
* ----------------------------------------------------------------------------
* Each resistance is the voltage across the switch over its current, read at
* the switch's own terminals, so the source impedances drop out.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bootstrap.sp
.include ../circuits/bottom_switch.sp
.include ../circuits/top_switch.sp

* ----------------------------------------------------------------------------
* Control driver
* ----------------------------------------------------------------------------

.subckt driver in out vdd vss
Xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends driver

Vdd  vdd  0 {vdd}
Vlow low  0 0
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Input gates of one side, bootstrapped
* ----------------------------------------------------------------------------
* Thirteen tracking windows of 40 ns, vin stepping by 0.1 V from 0 V to
* 1.2 V in the 20 ns between them. The joined plates are forced 20 mV above the source.
* Between windows every plate is parked at VCM, as while idle.

Vin_source   gate_source 0 pwl(0 0 65n 0.0 65.5n 0.1 125n 0.1 125.5n 0.2 185n 0.2 185.5n 0.3 245n 0.3 245.5n 0.4 305n 0.4 305.5n 0.5 365n 0.5 365.5n 0.6 425n 0.6 425.5n 0.7 485n 0.7 485.5n 0.8 545n 0.8 545.5n 0.9 605n 0.9 605.5n 1.0 665n 1.0 665.5n 1.1 725n 1.1 725.5n 1.2)
Rin_source   gate_source gate_vin 1k
Vplate_force gate_plate  0 pwl(0 0.02 65n 0.02 65.5n 0.12 125n 0.12 125.5n 0.22 185n 0.22 185.5n 0.32 245n 0.32 245.5n 0.42 305n 0.42 305.5n 0.52 365n 0.52 365.5n 0.62 425n 0.62 425.5n 0.72 485n 0.72 485.5n 0.82 545n 0.82 545.5n 0.92 605n 0.92 605.5n 1.02 665n 1.02 665.5n 1.12 725n 1.12 725.5n 1.22)
Vtrack_source gate_track_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 39.8n 60n)
Xgate_driver gate_track_source gate_track vdd 0 driver

Vgate_refp gate_refp_source 0 1.2
Rgate_refp gate_refp_source gate_vrefp 50
Vgate_vcm  gate_vcm_source  0 0.6
Rgate_vcm  gate_vcm_source  gate_vcm 50
Vgate_refn gate_refn_source 0 0
Rgate_refn gate_refn_source gate_vrefn 50

Xgate_boot gate_vin gate_boot gate_track vdd 0 bootstrap
Cw_gate_boot gate_boot 0 10f
Xgate7 gate_vin gate_boot gate_vrefp gate_vcm gate_vrefn gate_plate gate_track low low vdd 0 bottom_switch_64
Xgate6 gate_vin gate_boot gate_vrefp gate_vcm gate_vrefn gate_plate gate_track low low vdd 0 bottom_switch_32
Xgate5 gate_vin gate_boot gate_vrefp gate_vcm gate_vrefn gate_plate gate_track low low vdd 0 bottom_switch_16
Xgate4 gate_vin gate_boot gate_vrefp gate_vcm gate_vrefn gate_plate gate_track low low vdd 0 bottom_switch_8
Xgate3 gate_vin gate_boot gate_vrefp gate_vcm gate_vrefn gate_plate gate_track low low vdd 0 bottom_switch_4
Xgate2 gate_vin gate_boot gate_vrefp gate_vcm gate_vrefn gate_plate gate_track low low vdd 0 bottom_switch_2
Xgate1 gate_vin gate_boot gate_vrefp gate_vcm gate_vrefn gate_plate gate_track low low vdd 0 bottom_switch_1
Xgate0 gate_vin gate_boot gate_vcm gate_plate gate_track vdd 0 bottom_switch_dummy

* ----------------------------------------------------------------------------
* Reference switches of the MSB capacitor
* ----------------------------------------------------------------------------

Vrefp refp_source 0 1.2
Rrefp refp_source vrefp 50
Vcm   cm_source   0 0.6
Rcm   cm_source   vcm 50
Vrefn refn_source 0 0
Rrefn refn_source vrefn 50

Xidle_driver low  idle vdd 0 driver
Xup_driver   high up   vdd 0 driver
Xdn_driver   high dn   vdd 0 driver

Vforce_p plate_p 0 1.2
Vforce_n plate_n 0 0
Vforce_c plate_c 0 0.6
Xmsb_p vcm low vrefp vcm vrefn plate_p idle up   idle vdd 0 bottom_switch_64
Xmsb_n vcm low vrefp vcm vrefn plate_n idle idle dn   vdd 0 bottom_switch_64
Xmsb_c vcm low vrefp vcm vrefn plate_c idle idle idle vdd 0 bottom_switch_64

* ----------------------------------------------------------------------------
* Top switch
* ----------------------------------------------------------------------------

Xtop_driver high top_track vdd 0 driver
Vforce_top top 0 0.601
Xtop top vcm top_track vdd 0 top_switch

.control
set num_threads=1
option klu

* reference switches, plate over its range, chord resistance
save v(vrefp) v(vcm) v(vrefn) v(top) v(plate_p) v(plate_n) v(plate_c) i(vforce_p) i(vforce_n) i(vforce_c) i(vforce_top)
op
let top_ron = abs((v(top) - v(vcm)) / i(vforce_top))
dc vforce_p 0.6 1.199 0.01
let ron_p = vecmax(abs((v(vrefp) - v(plate_p)) / i(vforce_p)))
dc vforce_n 0.001 0.6 0.01
let ron_n = vecmax(abs((v(plate_n) - v(vrefn)) / i(vforce_n)))
dc vforce_c 0 0.599 0.01
let ron_c_low = vecmax(abs((v(vcm) - v(plate_c)) / i(vforce_c)))
dc vforce_c 0.601 1.2 0.01
let ron_c_high = vecmax(abs((v(plate_c) - v(vcm)) / i(vforce_c)))

* input gates, last 2.5 ns of each tracking window
* Gear integration, since the trapezoidal rule rings in the current of a
* source that forces a capacitive node.
save v(gate_plate) v(gate_vin) i(vplate_force)
option method=gear
tran 0.1n 785n 0 0.5n
let phase = time - 60n * floor(time / 60n)
let window = (phase gt 57n) * (phase lt 59.5n) * (time lt 780n)
let ron_gate = abs((v(gate_plate) - v(gate_vin)) / i(vplate_force))
let gate_ron = vecmax(ron_gate * window)

* larger of two values
let ron_pn = (dc1.ron_p + dc2.ron_n + abs(dc1.ron_p - dc2.ron_n)) / 2
let ron_c = (dc3.ron_c_low + dc4.ron_c_high + abs(dc3.ron_c_low - dc4.ron_c_high)) / 2
let reference_ron = (ron_pn + ron_c + abs(ron_pn - ron_c)) / 2
let top_ron = op1.top_ron

* figures, each only if it was measured
if gate_ron > 0
  echo "gate_ron_ohm = $&gate_ron"
end
if reference_ron > 0
  echo "reference_ron_ohm = $&reference_ron"
end
if top_ron > 0
  echo "top_ron_ohm = $&top_ron"
end
quit
.endc
.end
