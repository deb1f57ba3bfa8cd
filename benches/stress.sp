stress: voltage across every 1.8 V device of the comparator and a DAC side
* ----------------------------------------------------------------------------
* stress.sp  Device voltage stress at full trim and full-scale input
* ----------------------------------------------------------------------------
* Two comparators at trim +15 and -15 are strobed four times on floating DAC
* plates, and one DAC side converts an input of 1.15 V, the top of its range,
* where the bootstrap drives its gate line highest. The control lines follow
* one conversion with every bit switched. scripts/device_stress.py flattens
* the netlist and reads every node voltage.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bootstrap.sp
.include ../circuits/bottom_switch.sp
.include ../circuits/top_switch.sp
.include ../circuits/trim_bank.sp
.include ../circuits/cdac.sp
.include ../circuits/comparator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.6

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

Vdd        vdd        0 {vdd}
Vcm        vcm_source 0 {vcm}
Rcm        vcm_source vcm 50
Vrefp      refp_source 0 1.2
Rrefp      refp_source vrefp 50
Vrefn      refn_source 0 0
Rrefn      refn_source vrefn 50

* ----------------------------------------------------------------------------
* Comparators at full trim on floating plates
* ----------------------------------------------------------------------------
* Each input is a DAC side of about 1 pF whose top plate floats at VCM
* +-0.5 mV, as in cmp_kickback. clk strobes at 30, 50, 70 and 90 ns.

.subckt floating_plates inp inn vcm
Vinp       inp_source vcm dc 0.5m
Vinn       inn_source vcm dc -0.5m
Rinp       inp_source inp 1G
Rinn       inn_source inn 1G
Xdac_p     inp plate_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
Xdac_n     inn plate_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21
Rplate_p   plate_p vcm 200
Rplate_n   plate_n vcm 200
Cbottom_p  plate_p 0 20f
Cbottom_n  plate_n 0 20f
Ctop_p     inp 0 100f
Ctop_n     inn 0 100f
.ends floating_plates

.subckt cmp_load d vdd vss
Xbuffer d vss vss vdd vdd q sky130_fd_sc_hd__buf_1
Cw_q q vss 40f
.ends cmp_load

Vclk       clk_source 0 pulse(0 {vdd} 30n 0.1n 0.1n 9.9n 20n 4)
Xclk_buf   clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

Xplus_plates  plus_inp plus_inn vcm floating_plates
Xplus   plus_inp plus_inn clk 0 vdd vdd vdd vdd plus_outp plus_outn vdd 0 comparator
Xplus_loadp  plus_outp vdd 0 cmp_load
Xplus_loadn  plus_outn vdd 0 cmp_load

Xminus_plates minus_inp minus_inn vcm floating_plates
Xminus  minus_inp minus_inn clk vdd vdd vdd vdd vdd minus_outp minus_outn vdd 0 comparator
Xminus_loadp minus_outp vdd 0 cmp_load
Xminus_loadn minus_outn vdd 0 cmp_load

* ----------------------------------------------------------------------------
* DAC side at the top of its input range
* ----------------------------------------------------------------------------
* One conversion: edge 0 at 20 ns, tracking to 60 ns, bit k switched at
* edge 10 - k, all plates back at VCM and the top plate parked at 220 ns.

Vin        vin_source 0 1.15
Rin        vin_source vin 1k
Cw_top     top 0 30f

.subckt line_driver level vdd vss out
Xbuffer level vss vss vdd vdd out sky130_fd_sc_hd__buf_2
Cw_out out vss 25f
.ends line_driver

Vtrack_level track_level 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
Vpark_level  park_level  0 pwl(0 {vdd} 60n {vdd} 60.1n 0 220n 0 220.1n {vdd})
Vup7_level   up7_level   0 pwl(0 0 80n 0 80.1n {vdd} 220n {vdd} 220.1n 0)
Vdn6_level   dn6_level   0 pwl(0 0 100n 0 100.1n {vdd} 220n {vdd} 220.1n 0)
Vup5_level   up5_level   0 pwl(0 0 120n 0 120.1n {vdd} 220n {vdd} 220.1n 0)
Vdn4_level   dn4_level   0 pwl(0 0 140n 0 140.1n {vdd} 220n {vdd} 220.1n 0)
Vup3_level   up3_level   0 pwl(0 0 160n 0 160.1n {vdd} 220n {vdd} 220.1n 0)
Vdn2_level   dn2_level   0 pwl(0 0 180n 0 180.1n {vdd} 220n {vdd} 220.1n 0)
Vup1_level   up1_level   0 pwl(0 0 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0)

Xtrack_driver track_level vdd 0 track line_driver
Xpark_driver  park_level  vdd 0 park  line_driver
Xup7_driver   up7_level   vdd 0 up7   line_driver
Xdn6_driver   dn6_level   vdd 0 dn6   line_driver
Xup5_driver   up5_level   vdd 0 up5   line_driver
Xdn4_driver   dn4_level   vdd 0 dn4   line_driver
Xup3_driver   up3_level   vdd 0 up3   line_driver
Xdn2_driver   dn2_level   vdd 0 dn2   line_driver
Xup1_driver   up1_level   vdd 0 up1   line_driver

Xdac vin top vrefp vcm vrefn track park up7 0 up5 0 up3 0 up1 0 dn6 0 dn4 0 dn2 0 vdd 0 cdac

.option klu
.tran 10p 240n 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt all
quit
.endc

.end
