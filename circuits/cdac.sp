* ----------------------------------------------------------------------------
* cdac.sp  One side of the capacitive DAC with its switches
* ----------------------------------------------------------------------------
* The leaf cells bootstrap, bottom_switch and top_switch are defined in
* their own files. Cw capacitors are wire and bottom-plate estimates and go
* once the block is drawn.
*
* At the end of tracking the top switch opens first, the bootstrapped gate
* line falls some two delay stages later, and the bottom switches see track
* fall after two more, so the input gates open before any plate moves to
* VCM. track reaches the bottom switches at once when it rises, which
* turns VCM and the references off before the bootstrap, delayed, turns the
* NMOS halves of the input gates on.

.subckt cdac vin top vrefp vcm vrefn track park up7 up6 up5 up4 up3 up2 up1
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 vdd vss

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
* Cu is a 1.6 um square MIM, 6.1 fF at tt (4.9 fF to 7.6 fF over the cap
* corners). Each plate estimate is 0.5 fF per unit of bottom plate and
* strap plus 4 fF of route to its switch.

Xcap7  top plate7 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=64 m=64   $ 64 Cu
Xcap6  top plate6 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=32 m=32   $ 32 Cu
Xcap5  top plate5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=16 m=16   $ 16 Cu
Xcap4  top plate4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=8  m=8    $ 8 Cu
Xcap3  top plate3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=4  m=4    $ 4 Cu
Xcap2  top plate2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=2  m=2    $ 2 Cu
Xcap1  top plate1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=1         $ 1 Cu
Xcap0  top plate0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=1         $ 1 Cu dummy, completes 128 Cu

Cw_plate7 plate7 vss 36f
Cw_plate6 plate6 vss 20f
Cw_plate5 plate5 vss 12f
Cw_plate4 plate4 vss 8f
Cw_plate3 plate3 vss 6f
Cw_plate2 plate2 vss 5f
Cw_plate1 plate1 vss 4.5f
Cw_plate0 plate0 vss 4.5f

Cw_top    top    vss 15f
Cw_boot   boot   vss 10f
Cw_vin    vin    vss 10f

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

Xboot  vin boot track_boot vdd vss bootstrap
Xtop   top vcm top_enable vdd vss top_switch

Xbit7  vin boot vrefp vcm vrefn plate7 track_bottom up7 dn7 vdd vss bottom_switch_64
Xbit6  vin boot vrefp vcm vrefn plate6 track_bottom up6 dn6 vdd vss bottom_switch_32
Xbit5  vin boot vrefp vcm vrefn plate5 track_bottom up5 dn5 vdd vss bottom_switch_16
Xbit4  vin boot vrefp vcm vrefn plate4 track_bottom up4 dn4 vdd vss bottom_switch_8
Xbit3  vin boot vrefp vcm vrefn plate3 track_bottom up3 dn3 vdd vss bottom_switch_4
Xbit2  vin boot vrefp vcm vrefn plate2 track_bottom up2 dn2 vdd vss bottom_switch_2
Xbit1  vin boot vrefp vcm vrefn plate1 track_bottom up1 dn1 vdd vss bottom_switch_1
Xbit0  vin boot vcm plate0 track_bottom vdd vss bottom_switch_dummy

* ----------------------------------------------------------------------------
* Top switch enable, track OR park
* ----------------------------------------------------------------------------

Xpk_n1    enable_b   track    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, parallel pull-down
Xpk_n2    enable_b   park     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, parallel pull-down
Xpk_p1    enable_1   park     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ two in series, twice minimum, the rise is not timed
Xpk_p2    enable_b   track    enable_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ two in series, twice minimum, the rise is not timed
Xen_n     top_enable enable_b vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ twice minimum, loads enable_b against track and park rising together
Xen_p     top_enable enable_b vdd      vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ twice the NMOS

* ----------------------------------------------------------------------------
* Sampling order
* ----------------------------------------------------------------------------
* Each delay is a minimum inverter into a 3 um MIM square (about 21 fF, bottom
* plate on vss), so the input edge kicks the output only some 10 mV past the
* rail. Long-channel inverters in their place kicked their outputs up to
* 0.25 V past the rails at fast.

Xd1_n     d1         track      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd1_p     d1         track      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdelay1   d1         vss        sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1   $ about 0.4 ns a stage at slow
Xd2_n     track_boot d1         vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd2_p     track_boot d1         vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdelay2   track_boot vss        sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1   $ about 0.4 ns a stage at slow

Xd3_n     d3         track_boot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd3_p     d3         track_boot vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdelay3   d3         vss        sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1   $ about 0.4 ns a stage at slow
Xd4_n     track_late d3         vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd4_p     track_late d3         vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdelay4   track_late vss        sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1   $ about 0.4 ns a stage at slow

* track_bottom = track OR track_late, rises at once and falls late
Xtl_n1 tl_b track      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, parallel pull-down
Xtl_n2 tl_b track_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, parallel pull-down
Xtl_p1 tl_1 track      vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ two in series, four times the NMOS
Xtl_p2 tl_b track_late tl_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ in series with Xtl_p1
Xtb_n  track_bottom tl_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10   $ drives eight bottom switches, about 30 fF
Xtb_p  track_bottom tl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62   $ twice the NMOS

.ends cdac
