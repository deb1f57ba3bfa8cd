* ----------------------------------------------------------------------------
* sar_adc.sp  Converter top level: two DAC sides, comparator, logic
* ----------------------------------------------------------------------------
* The Cw capacitors are estimated wire loads of the floorplan (DAC sides left
* and right of the comparator, logic below). They go once the macro is drawn.

.subckt sar_adc vinp vinn vrefp vrefn vcm clk rst_n start
+ trim4 trim3 trim2 trim1 trim0
+ code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss

* DAC sides (N side has up and dn swapped)
xdac_p vinp top_p vrefp vcm vrefn track park
+ up7 up6 up5 up4 up3 up2 up1 dn7 dn6 dn5 dn4 dn3 dn2 dn1 vdd vss cdac
xdac_n vinn top_n vrefp vcm vrefn track park
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 up7 up6 up5 up4 up3 up2 up1 vdd vss cdac

* Comparator
* inp is top_n, so a positive residue (top_n above top_p) gives cmp = 1.
xcmp top_n top_p clk_cmp trim4 trim3 trim2 trim1 trim0 cmp cmp_b vdd vss comparator

* SAR logic (synthesised netlist)
xlogic clk rst_n start cmp clk_cmp track park
+ up7 up6 up5 up4 up3 up2 up1 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss sar_logic

* Matched load on the unused latch output
xdummy cmp_b vdd vss cmp_dummy

* Wire loads
Cw_top_p   top_p   vss 3f
Cw_top_n   top_n   vss 3f
Cw_cmp     cmp     vss 4f
Cw_cmp_b   cmp_b   vss 4f
Cw_clk_cmp clk_cmp vss 6f
Cw_track   track   vss 25f
Cw_park    park    vss 25f
Cw_up7     up7     vss 25f
Cw_up6     up6     vss 25f
Cw_up5     up5     vss 25f
Cw_up4     up4     vss 25f
Cw_up3     up3     vss 25f
Cw_up2     up2     vss 25f
Cw_up1     up1     vss 25f
Cw_dn7     dn7     vss 25f
Cw_dn6     dn6     vss 25f
Cw_dn5     dn5     vss 25f
Cw_dn4     dn4     vss 25f
Cw_dn3     dn3     vss 25f
Cw_dn2     dn2     vss 25f
Cw_dn1     dn1     vss 25f
.ends sar_adc

* ----------------------------------------------------------------------------
* Dummy load of cmp_b
* ----------------------------------------------------------------------------
* The logic takes cmp through one buf_1 that drives fifteen cell inputs
* (32.6 fF of pin capacitance in the typical Liberty) and their wiring, so
* cmp_b gets the same buffer with an estimate of that load.

.subckt cmp_dummy in vdd vss
xbuffer in vss vss vdd vdd out sky130_fd_sc_hd__buf_1
Cw_out out vss 40f
.ends cmp_dummy
