* ----------------------------------------------------------------------------
* comparator.sp  Integrating double-tail comparator with offset trim
* ----------------------------------------------------------------------------
* outp rises when v(inp) - v(inn) is above the trip point. trim4 = 0 selects
* the bank on integ_p, which slows that node and raises the trip point, and
* trim4 = 1 selects the bank on integ_n and lowers it.
*
* When the input pair turns on, its channel draws part of its charge through
* the drains. With the precharge released at the clock edge this lifted the
* integration nodes to 2.375 V at fast, so the precharge is now released by
* pre_b only once the tail has fallen and the channel has formed.
*
* The tail runs only while clk is high and neither latch side has fired, so
* the integration nodes stop soon after a decision instead of falling into
* the pair's triode region. Above it the gate-drain overlap of each input
* device is matched by a cancel device of half its width, with source and
* drain tied to the other integration node, so the nodes of a fully trimmed
* comparator can fall apart without moving the inputs apart. The cancel
* devices are regular-Vt: a low-Vt channel would form under them once the
* faster node falls below the input less its threshold, as it does after a
* decision at 1.62 V and 125 C, and pull that input after the node.
*
* The wire loads Cw* are estimates and go once the comparator is drawn.

.subckt comparator inp inn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* ----------------------------------------------------------------------------
* Integrating first stage
* ----------------------------------------------------------------------------

Xinput_p     integ_p inp     tail    vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  nf=4 ad=4.2  as=4.35  pd=21.68 ps=31.74  $ wide and short for current in weak inversion at slow, 10 um2 for 3 mV offset sigma over 20 seeds at ff and 27 C; four 5 um fingers as drawn, 0.35 ns slower at slow than the 10 um bin
Xinput_n     integ_n inn     tail    vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  nf=4 ad=4.2  as=4.35  pd=21.68 ps=31.74  $ mirror of Xinput_p
Xcancel_p    integ_n inp     integ_n vss sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=2 ad=2.1  as=2.1  pd=10.84 ps=10.84  $ two overlaps of half the width equal one gate-drain overlap of Xinput_p; regular Vt, so no channel forms when integ_n falls low
Xcancel_n    integ_p inn     integ_p vss sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=2 ad=2.1  as=2.1  pd=10.84 ps=10.84  $ mirror of Xcancel_p
Xtail        tail    tail_on vss     vss sky130_fd_pr__nfet_01v8     w=4.8  l=0.3  nf=2 ad=0.7  as=1.39 pd=5.38  ps=10.76  $ triode, 4.8 um gains 0.45 ns at slow over 2.4 um, and 7.2 um raised the kick at full trim over 1 mV at fast; short so that its turn-on lifts the tail little
Xtail_pre    tail    clk     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42  ps=1.42   $ holds the pair off in reset, so its input capacitance does not follow the signal
Xprecharge_p integ_p pre_b   vdd     vdd sky130_fd_pr__pfet_01v8     w=7.56 l=0.15 nf=4 ad=1.25 as=1.72 pd=8.88  ps=13.16  $ carries the pair's channel charge while the tail falls, lift 80 mV at fast with 1.15 V on the input
Xprecharge_n integ_n pre_b   vdd     vdd sky130_fd_pr__pfet_01v8     w=7.56 l=0.15 nf=4 ad=1.25 as=1.72 pd=8.88  ps=13.16  $ mirror of Xprecharge_p

* ----------------------------------------------------------------------------
* Precharge release, pre_b = nor(clk_b, tail)
* ----------------------------------------------------------------------------
* The series pull-up is weak for the 19 fF of precharge gates, so pre_b
* rises over about 0.3 ns at fast. The precharge still carries the pair's
* channel charge while the tail settles, and turns off slowly enough to
* return its own channel charge to vdd instead of the integration nodes.

Xrelease_pa  release_a clk_b vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ two in series set the rise of pre_b, see above; 0.25 ns after the tail at slow
Xrelease_pb  pre_b     tail  release_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as Xrelease_pa, same stack
Xrelease_na  pre_b     clk_b vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, has the whole reset phase
Xrelease_nb  pre_b     tail  vss       vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide, so pre_b stays low until the tail is near vss

* ----------------------------------------------------------------------------
* Tail enable, tail_on = and(clk, set_b, reset_b)
* ----------------------------------------------------------------------------

Xrun_pa      run_b   clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xrun_pb      run_b   set_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xrun_pc      run_b   reset_b vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xrun_na      run_b   clk     run_a   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series start the tail within 0.2 ns of clk at slow
Xrun_nb      run_a   set_b   run_c   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xrun_na, same stack
Xrun_nc      run_c   reset_b vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xrun_na, same stack
Xtail_on_n   tail_on run_b   vss     vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1   $ stops the tail soon after a decision, which keeps the kick at full trim under 1 mV at fast
Xtail_on_p   tail_on run_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52  $ drives the 7 fF tail gate

* ----------------------------------------------------------------------------
* Latch with tails driven by the integration nodes
* ----------------------------------------------------------------------------

Xclock_n      clk_b    clk     vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ drives the latch reset and the release NOR
Xclock_p      clk_b    clk     vdd      vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=2 ad=0.12 as=0.24 pd=1.42 ps=2.84  $ twice the NMOS
Xlatch_tail_p source_p integ_p vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.7  ad=0.73 as=0.73 pd=5.58 ps=5.58  $ low Vt to fire within 1 V of fall at slow; long, since at 0.35 um its leakage and mismatch moved the trip point by 5.2 mV rms from 27 C to 125 C
Xlatch_tail_n source_n integ_n vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.7  ad=0.73 as=0.73 pd=5.58 ps=5.58  $ mirror of Xlatch_tail_p
Xlatch_pp     latch_p  latch_n source_p vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low Vt to regenerate at 1.62 V and -40 C
Xlatch_pn     latch_n  latch_p source_n vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of Xlatch_pp
Xlatch_np     latch_p  latch_n vss      vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ small, so the latch loads the tails lightly
Xlatch_nn     latch_n  latch_p vss      vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ mirror of Xlatch_np
Xreset_p      latch_p  clk_b   vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, has the whole reset phase
Xreset_n      latch_n  clk_b   vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ mirror of Xreset_p

* ----------------------------------------------------------------------------
* Output latch, set by set_b and reset by reset_b
* ----------------------------------------------------------------------------
* Cross-coupled inverters, each forced high by a PMOS from its latch side.
* A NAND latch was used first, and the floating middle of its pull-down stack
* fell to -0.21 V when outp rose, which put 2.2 V across the upper device.

Xset_n       set_b   latch_p vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ light load on the latch node
Xset_p       set_b   latch_p vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the NMOS
Xreset_b_n   reset_b latch_n vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ mirror of Xset_n
Xreset_b_p   reset_b latch_n vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ mirror of Xset_p
Xoutp_set    outp    set_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ rising edge of outp is the timed one, overpowers Xoutp_n
Xoutp_p      outp    outn    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, minimum
Xoutp_n      outp    outn    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, so that Xoutp_set wins at every corner
Xoutn_set    outn    reset_b vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ mirror of Xoutp_set
Xoutn_p      outn    outp    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ mirror of Xoutp_p
Xoutn_n      outn    outp    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ mirror of Xoutp_n

* ----------------------------------------------------------------------------
* Trim sign decode and banks
* ----------------------------------------------------------------------------

Xsign_n      trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xsign_p      trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
Xbank_p      integ_p trim4_b trim3 trim2 trim1 trim0 vdd vss trim_bank
Xbank_n      integ_n trim4   trim3 trim2 trim1 trim0 vdd vss trim_bank

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_inp      inp       vss 0.5f
Cw_inn      inn       vss 0.5f
Cw_clk      clk       vss 2f
Cw_clk_b    clk_b     vss 1f
Cw_tail     tail      vss 1f
Cw_tail_on  tail_on   vss 0.5f
Cw_run_b    run_b     vss 0.3f
Cw_pre_b    pre_b     vss 0.5f
Cw_release  release_a vss 0.2f
Cw_integ_p  integ_p   vss 2f
Cw_integ_n  integ_n   vss 2f
Cw_source_p source_p  vss 0.3f
Cw_source_n source_n  vss 0.3f
Cw_latch_p  latch_p   vss 0.5f
Cw_latch_n  latch_n   vss 0.5f
Cw_set_b    set_b     vss 0.5f
Cw_reset_b  reset_b   vss 0.5f
Cw_outp     outp      vss 1f
Cw_outn     outn      vss 1f

.ends comparator
