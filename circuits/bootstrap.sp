* ----------------------------------------------------------------------------
* bootstrap.sp  Bootstrapped gate drive for one side's input gates
* ----------------------------------------------------------------------------
* Every gate and drain sees at most vdd while the boost is on, so thin-oxide
* devices serve. The n-wells of the three PMOS on the boosted node sit on that
* node. Cw capacitors are wire estimates and go once the block is drawn.

.subckt bootstrap vin gate track vdd vss

* track inverters
Xhold_n    hold    track  vss      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, a slow fall lets Xreset's channel charge leave by its source, so the gate line dips less when tracking starts
Xhold_p    hold    track  vdd      vdd   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ turns Xreset on together with Xbottom, so the gate line falls with the top plate
Xenable_n  enable  hold   vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ holds the gates of Xrelease and Xstart firm against coupling
Xenable_p  enable  hold   vdd      vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42   $ slow rising edge, so Xrelease's channel kicks switch_gate less above vdd
Xenable_cap vss   enable vss      vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26   $ about 3.5 fF, absorbs the channel charge of Xenable_p as hold rises

* Xbottom must hold the bottom plate at vss until the gate line, charged from
* the top plate, has turned Xfollow on. Released earlier, the floating plate
* follows the top plate down, to -0.32 V at fast with a 0.2 ns release, and
* drags switch_gate with it through Xstart. bottom_hold = NAND(track,
* delayed) falls about 1 ns after track rises and rises at once when it
* falls. A long-channel device switching bottom_hold, or delay_b, dumped its
* channel charge there and pulled the node to -0.6 V at the end of tracking,
* so the long device is a static resistor under a minimum switch.
Xdelay_n   delay_b track   starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, so little channel charge reaches delay_b
Xstarve    starve  vdd     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long channel, always on, slows the falling edge that sets the release delay
Xdelay_p   delay_b track   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
Xdelay_cap vss     delay_b vss    vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 10 fF, holds delay_b up against the charge sharing of the starved stack
Xlate_n    delayed delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlate_p    delayed delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlate_cap  vss     delayed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26   $ about 3.5 fF, holds delayed under vdd + 0.1 V against the rise of bottom_hold
Xhold_na   bottom_hold delayed hold_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ two in series, twice minimum, the late input on top so the stack node never floats low
Xhold_nb   hold_stack  track   vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ in series with Xhold_na
Xhold_pa   bottom_hold track   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ turns Xbottom on quickly when tracking ends
Xhold_pb   bottom_hold delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ parallel pull-up

* boost capacitor
Xboost     boost_top boost_bottom  sky130_fd_pr__cap_mim_m3_1 w=17 l=17 mult=1   $ about 590 fF, over six times the gate line, so sharing its charge drops boost_top by under 0.3 V and Xcharge's drain stays off its well
Cw_boost_bottom boost_bottom vss 4f    $ MIM bottom plate to substrate
Cw_boost_top    boost_top    vss 8f    $ n-well of the three boosted PMOS and the via stack

* recharge in hold
Xcharge    vdd     gate   boost_top boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ refills 295 fF in well under 1 ns
Xbottom    boost_bottom bottom_hold vss vss   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ holds the bottom plate within 0.1 V of vss while the gate line charges

* boost onto the gate line
Xconnect   gate    switch_gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ charges 40 fF of gate line in about 0.2 ns, slow enough for Xbottom to hold
Xfollow    vin     gate   boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lifts the capacitor onto vin at Vgs = vdd

* gate of the connecting PMOS
Xrelease   switch_gate enable vdd  vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ must win over Xtie at hold
Xstart     switch_gate enable boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ holds switch_gate on the bottom plate against the kick from Xconnect
Xtie       switch_gate gate  boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, holds Vsg of Xconnect at vdd above vdd - Vt

* gate line pull-down
* With a single cascode gated by vdd, Xreset pulled the cascode's source to
* 0.57 V at slow while the capacitor still held the line at 2.54 V. Here the
* cascode ends on a node that the diode Xclamp keeps within about 1.3 V of
* the line, and Xguard stands between that node and Xreset.
Xclamp     clamp   clamp  gate     boost_top sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ diode, 1.3 V at most across it and the cascode at slow
Xcascode   gate    vdd    clamp    vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low Vt, takes over once clamp falls below vdd - Vt
Xguard     clamp   vdd    gate_low vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low Vt, holds gate_low near vdd - Vt while tracking, so neither it nor Xreset sees vdd
Xreset     gate_low hold  vss      vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ opens the input gates within about 0.3 ns at slow

.ends bootstrap
