* ----------------------------------------------------------------------------
* trim_bank.sp  Binary bank of unit NMOS capacitors on one node
* ----------------------------------------------------------------------------
* A set and selected bit drives the source and drain of its units low, which
* inverts their channels and adds each unit's channel capacitance to the node.
* Off, the units see vdd on both sides and keep only their overlap, so the
* unit is a minimum-width device whose length sets its share of the node.
* Low-Vt units stay inverted down to the latch threshold at 1.62 V and -40 C,
* which keeps the span at slow within reach of the 3.4 mV first step at fast.
*
* The plate of a bit carries the node's displacement current, so the drivers
* of the larger bits are wider.
*
* The wire loads Cw* are estimates and go once the bank is drawn.

.subckt trim_bank node sel mag3 mag2 mag1 mag0 vdd vss

* ----------------------------------------------------------------------------
* Drivers, drive = nand(mag, sel)
* ----------------------------------------------------------------------------

Xnand0_pa drive0 mag0 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xnand0_pb drive0 sel  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xnand0_na drive0 mag0 stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ plate bounce under 1 % of the node swing
Xnand0_nb stack0 sel  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ in series with Xnand0_na

Xnand1_pa drive1 mag1 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xnand1_pb drive1 sel  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xnand1_na drive1 mag1 stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two units, twice bit 0
Xnand1_nb stack1 sel  vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ in series with Xnand1_na

Xnand2_pa drive2 mag2 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ holds the plate of 4 units at vdd when the node is reset
Xnand2_pb drive2 sel  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ holds the plate of 4 units at vdd when the node is reset
Xnand2_na drive2 mag2 stack2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ four units, four times bit 0
Xnand2_nb stack2 sel  vss    vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ in series with Xnand2_na

Xnand3_pa drive3 mag3 vdd    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ holds the plate of 8 units at vdd when the node is reset
Xnand3_pb drive3 sel  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ holds the plate of 8 units at vdd when the node is reset
Xnand3_na drive3 mag3 stack3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3  ps=7.3   $ eight units, eight times bit 0
Xnand3_nb stack3 sel  vss    vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3  ps=7.3   $ in series with Xnand3_na

* ----------------------------------------------------------------------------
* Unit capacitors, gate on the node, bit i has 2^i units
* ----------------------------------------------------------------------------

Xcap0_0 drive0 node drive0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ length sets the unit's share of the node: first step at ff, 27 C and 1.8 V within 3.4 mV, span at slow over 25 mV

Xcap1_0 drive1 node drive1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap1_1 drive1 node drive1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xcap2_0 drive2 node drive2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap2_1 drive2 node drive2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap2_2 drive2 node drive2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap2_3 drive2 node drive2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42

Xcap3_0 drive3 node drive3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap3_1 drive3 node drive3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap3_2 drive3 node drive3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap3_3 drive3 node drive3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap3_4 drive3 node drive3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap3_5 drive3 node drive3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap3_6 drive3 node drive3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap3_7 drive3 node drive3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.04 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_node   node   vss 1f
Cw_drive0 drive0 vss 0.15f
Cw_drive1 drive1 vss 0.2f
Cw_drive2 drive2 vss 0.3f
Cw_drive3 drive3 vss 0.5f

.ends trim_bank
