=======================
tundra-sar design notes
=======================

Each design failure met while the first cut was built is kept here with its
cause and its fix. Figures are from the schematic unless a note says
otherwise, and name the bench and corner that showed them.

1. Comparator
=============

1.1 Decision time too long at slow
----------------------------------

At full trim with 1 mV of input, ``cmp_decision`` read 4.2 ns at slow against
a 4 ns budget. The narrow tail starved the pair, and a NOR-based SR latch and
small latch tails added delay. The tail was widened to 2 um, the SR latch
was rebuilt from NAND gates and the latch tails were enlarged, which gave
3.63 ns at slow in the first cut's clean-clone run. The revised comparator
reads 3.92 ns (note 1.11), 4.18 ns with the longer latch tails of note
1.14, and 4.54 ns with its fingers written as drawn (note 1.16).

1.2 Integration nodes lifted above vdd at the strobe
----------------------------------------------------

When the tail turns on, the channel charge of the input pair lifts both
integration nodes by 0.2 V to 0.4 V before they fall, which costs 0.5 ns to
1 ns at slow. With a large trim code the lift differs between the nodes and
kicks the inputs differentially (3.5 mV peak at fast and code 15 with
floating 1 pF inputs, about 0.9 mV left at the end of reset). The first cut
accepted this. Notes 1.10 and 1.11 give the fix that was built instead of a
cascode.

1.3 Unit-device trim banks too slow
-----------------------------------

A bank built from unit devices left about 40 % of the node capacitance as
off-state overlap. Each bit is now one device whose length is 2^i units.

1.4 Trim step from code 7 to code 8 too small
---------------------------------------------

The step was about 1 mV because the plate of bit 3 bounced through a
minimum-width NAND pull-down. The pull-downs now scale with the bit weight.

1.5 Offset sigma too large with a 14 um pair
--------------------------------------------

A hand Monte Carlo run at tt (40 seeds, the kit's mismatch models) gave
2.5 mV, of which the latch tails contributed 1.4 mV. The pair was widened
to 20 um, which gave 1.93 mV.

1.6 Pair in moderate inversion
------------------------------

The budget asks for weak inversion at every corner. ``cmp_bias`` reads I/gm
of 46 mV, 60 mV and 78 mV at slow, tt and fast, against n*kT/q of about
26 mV, 34 mV and 47 mV. At L = 1 um a weak-inversion pair does not
discharge the nodes within the decision time at slow. The trim unit was
sized with the real I/gm, and the drift of I/gm over temperature (-23 % and
+29 % from tt) stays within what the trimmed-offset budget allows. The
offset sigma is held under 2 mV, as the budget requires in this case.

1.7 Noise estimate referred to the wrong point
----------------------------------------------

``cmp_noise`` first read 0.51 mV, because the noise was referred to the
source behind 1 kOhm and 1 pF, whose pole near 160 MHz inflated it. The
noise is now referred to the comparator pins through an ac analysis, which
gives 0.21 mV at tt.

1.8 Floating tail made the input capacitance follow the signal
--------------------------------------------------------------

``adc_dc`` at fast read 3 LSB (codes 12, 48, 81, 114, 141, 173, 211 and
248 for 10, 45, 80, 115, 140, 175, 210 and 245). A two-conversion run at
fast that saved the top plates showed the sampled input attenuated by 0.908
and the MSB step by 0.918. While clk was low the tail floated and charged
through the pair towards the higher input, so the pair's gate capacitance,
about 5 % of the top-plate total, changed with the signal and the top-plate
common mode drifted by 10 mV during the conversion. A PMOS now pulls the
tail to vdd while clk is low, which holds both input devices off in reset.
The same run then gave 0.9187 and 0.9185 and a common mode that stays
within 2 mV.

1.9 Dynamic offset on floating top plates
-----------------------------------------

In the same runs at fast the converter's comparator tripped near -3.9 mV
before the tail fix and near +4.5 mV after it, although ``cmp_trim`` puts the
trip point at -0.04 mV with its inputs driven through 1 kOhm. The difference
is the source impedance (the plates float during a decision) and the logic
switching at the falling edge that strobes the comparator, where the SAR
register's copy flip-flops are clocked. It is about 0.45 LSB, which the
rows still absorb with inputs at code centres. These runs used a 0.5 ns
maximum step, which steps over the latch's regeneration (note 4.5), so the
offset is taken as that artefact unless a run with the step control shows it
again. With the step control every input converts exactly at tt, slow and
fast (``adc_dc``).

1.10 Integration nodes lifted above vdd at the strobe
-----------------------------------------------------

With the tail held at vdd in reset (note 1.8), the input pair's channel forms
anew at every strobe, and in saturation the kit's models draw 40 % of that
charge through the drain, which was the integration node the clock had just
released. The lighter node lifted most: 2.39 V at fast with code +15 and
2.51 V with 1.15 V on an input. The precharge is now released by pre_b =
NOR(clk_b, tail) over about 0.3 ns once the tail has fallen, so the channel
charge comes from vdd, and the precharge devices are 7.56 um to carry about
27 fC in 0.1 ns. The nodes now peak at 2.02 V at fast (2.06 V with a large
input). On the way, a three-device release stack floated to 2.19 V and is
now two devices, the unselected bit-3 plate rose to 2.07 V at the reset edge
until its pull-ups were widened, and the NAND output latch's middle node
fell to -0.21 V when outp rose, so the output latch is now cross-coupled
inverters set by PMOS from set_b and reset_b. The kit clock buffer of the
benches still overshoots the clk pin by 0.12 V to 0.14 V at tt and slow.

1.11 Kickback at full trim
--------------------------

At code +15 the integration nodes fall apart at the trim ratio, and the
pair's 5 fF gate-drain overlap carries the difference to the floating
plates. Once the faster node falls below Vg - Vt its input device enters
triode and draws more charge from its plate: 7.6 mV at ff, 1.98 V, -40 C,
2.1 mV of it before the latch split. Half-width low-Vt cancel devices, source
and drain on the opposite node, now match the overlap, and tail_on =
AND(clk, set_b, reset_b) stops the tail once the latch has decided, so the
nodes stay out of triode. ``cmp_kickback`` runs codes -15, 0 and +15 with
both input signs and reads 0.28 mV at fast and 0.14 mV at ff, 1.98 V, -40 C.
Stop devices in series with the tail cost 20 % of the pair's current per
10 mV of drop (5.1 ns at slow), so the stop acts on the tail's gate instead,
and the cancel devices' 10 fF a node was paid for by a tail of 2.4/0.3 um
(3.92 ns at slow).

1.12 Unit-device trim banks
---------------------------

Bit i is now 2^i copies of one low-Vt unit of 0.42/0.88 um, 2.1 fF or about
5.7 % of the 37 fF node, with about 9 % of the node left as off-state
overlap. Once the lift of note 1.10 was gone, the first step at ff and 27 C
against the span at slow had under 2 % margin, and regular-Vt units lost
inversion near the latch threshold at 1.62 V and -40 C. ``cmp_trim`` now
reads a first step of 3.20 mV at tt and 3.03 mV and 3.32 mV at ss and ff at
27 C and 1.8 V, and spans of 36.50, 27.36 and 40.00 mV at tt, slow and fast.
Halving the step of ``cmp_trim`` at tt moved no trip point by more than
0.02 mV, one bisection bin.

1.13 Trimmed offset lost at fast
--------------------------------

With the lift gone, the low-Vt latch tails fire after only about 0.35 V of
fall at ff and 125 C, and the stronger tail raised I/gm at fast from 78 mV to
87 mV. The latch's mismatch referred to the input grew: a 10 % latch-tail
mismatch moves the trip point by -5.2 mV at fast against -1.7 mV at 27 C
(the first cut gave -1.7 mV and -0.9 mV). ``cmp_search`` over 10 seeds reads
2.85 mV at tt, 2.77 mV at slow and 14.10 mV at fast, with 9 of 10 seeds over
4 mV. Regular-Vt latch tails cut the shift to -0.2 mV but took the decision at
slow to 6.0 ns, and the first cut's tail or narrower latch tails barely
helped (-5.0 mV and -4.4 mV). The latch threshold and the first stage's gain
need another iteration, and the row stands in ``signoff/pending``.

1.14 Latch tails leaked and mismatched at 125 C
-----------------------------------------------

A scratch deck outside the project's benches (a 20 mV gate shift on one
device at a time, bisection at ff, 27 C and 1.8 V and at ff, 125 C and
1.98 V) found the latch tails behind note 1.13: 20 mV on one 2.5/0.35 um low-Vt
tail moved the trip point by 3.4 mV at 27 C and 9.9 mV at 125 C, because the
short tails conduct before the integration nodes have fallen and the latch
decides on a first stage with a gain of about 2. Over 20 mismatch seeds of
the same deck the trip point moved from 27 C to 125 C by 5.2 mV rms. Longer
tails (0.7 um, same width) cut the shift to 0.8 mV rms and the per-device
sensitivity at 125 C to 2.6 mV per 20 mV, and regular-Vt tails needed the
nodes to fall to 0.32 V at ss and -40 C. The longer tails fire later at slow,
so the pair went to L = 0.5 um (twice the current in weak inversion), the
tail to 4.8 um and the release pull-ups to 1.68 um, which gave 3.5 ns from
clock to output for 1 mV at code 0 at ss, 1.62 V, -40 C (3.4 ns before). The
larger node took the span at slow to 23.9 mV, and the trim unit went to
0.42/1.0 um: first step 3.38 mV at ff, 27 C and 1.8 V, span 26.07 mV at slow.
``cmp_search`` then read 2.93 mV, 2.38 mV and 5.98 mV at tt, slow and fast
(10 seeds, 2 over 4 mV at fast). The search keeps the largest correction that
does not overshoot, so the residual at 27 C already reaches one step (3.4 mV
at ff), which leaves 0.6 mV for every drift to 125 C. The row stays open.

1.15 Wider tail raised the kick at full trim
--------------------------------------------

A 7.2 um tail read 1.75 mV of kick at fast at code +15, and a 2.4 um tail, as
before, 0.27 mV. The kick comes after the decision: the stronger tail keeps
pulling the faster node into the pair's triode region until tail_on falls. A
4.8 um tail with a 1.26 um tail_on pull-down reads 0.79 mV at fast. At 1.62 V
and 125 C the kick is 2.64 mV at ff and 2.02 mV at ss (``make crossings``),
where the latch fires after about 0.9 V of fall and the tail stops too late.

1.16 Schematic fingers against the drawing
------------------------------------------

The schematic gave the input pair as two 10 um fingers (nf=2) while the
drawing has four 5 um fingers, and the precharge (four fingers), the
tail_on pull-up, the clock inverter's PMOS and the output pull-ups (two
fingers each) were also written with fewer fingers than drawn. The kit's
models are binned by finger width, so the schematic and the extracted
devices sat in different bins. Every device now gives the drawn finger
count, with the diffusion areas of the drawn fingers. The decision at slow
went from 4.18 ns to 4.54 ns and the kick at fast from 0.79 mV to 0.67 mV;
the span at slow reads 25.90 mV and the first step at ff, 27 C and 1.8 V
3.36 mV.

A wider comparator was tried to win the time back: a 30 um pair in four
7.5 um fingers (the 7.5 um bin read 3.80 ns at slow against 4.07 ns for six
5 um fingers), 15 um cancel devices, latch tails of L = 0.5 um and a
0.42/1.26 um trim unit. On its own benches it read 3.87 ns at slow, 0.60 mV
of kick at fast, a span of 25.64 mV at slow and a first step of 3.28 mV, and
its drawing fitted 2401 um2 once the trim units were turned on their side
(note 6.4). In the converter at fast it made two wrong decisions on the
last bits, with residues of +4.47 mV and -4.46 mV, and two codes one LSB
off. At each strobe the larger pair's channel, forming as the tail falls,
pulls the top plates' common mode down by about 70 mV and kicks their
difference by 6 mV to 8 mV, which decays over about 1.5 ns, and at fast the
faster comparator decides inside that window. The comparator therefore
keeps its 20 um pair and 0.7 um latch tails.

1.17 Trimmed offset at fast
---------------------------

``cmp_search`` at fast over its 10 seeds read 6.76 mV for the wider
comparator of note 1.16 and 5.20 mV for the same with 0.7 um latch tails,
against 5.98 mV for the present one before its fingers were corrected. In
every variant one seed sets the figure. Its untrimmed offset grows from
about 6.5 mV at ff, 27 C to between 9.0 mV and 10.6 mV at ff, 125 C and
1.98 V, and the search keeps code -1 when its offset sits near two steps.
With 1.18 um units that seed kept code -2 and read 3.40 mV, so the figure
turns on which side of a step a seed's offset falls.

The cause is in the trim itself. A capacitive step shifts the trip point
in proportion to the pair's I/gm, and so does an offset from current-factor
mismatch, so both grow by about 17 % from ff, 27 C and 1.8 V to ff, 125 C and
1.98 V (first step 3.28 mV against 3.85 mV in the wider comparator). The
search keeps the largest correction that does not overshoot at 27 C, so it
leaves up to one step, which is up to 3.9 mV at fast before any drift.
Meeting 4 mV there with 0.6 mV left for drift needs a first step of about
2.9 mV at ff, 27 C, while the span at slow, where I/gm is lowest and the
bank compresses its last units to about 0.75 of their share, is about 7.8
times that step: 22.6 mV against the 25 mV limit. With a binary bank of
identical units and the specified search, trim_span at slow and
trimmed_offset at fast cannot both be met. This is the third recorded
attempt (notes 1.13, 1.14 and this one), and the row stays open. The best
figure recorded, 5.20 mV, came with the wider pair, which the converter
cannot take (note 1.16).

1.18 Cancel devices inverted after a decision at 1.62 V and 125 C
-----------------------------------------------------------------

``make crossings`` on commit 7039e05 read 2.44 mV of kick at full trim at
ff, 1.62 V, 125 C and 1.86 mV at ss, 1.62 V, 125 C, and note 1.15 put it
down to the tail pulling the faster node into the pair's triode region. The
waveforms say otherwise. ``signoff sim ... cmp_kickback --corner fast --at
vdd=1.62`` on commit 61800b6 read 2.44 mV in all, 0.45 mV of it before the
latch split and 0.0004 mV left after the reset. A scratch copy of that run's
deck at code +15 showed the plates' difference move 0.41 mV until the latch
nodes split by half the supply and 2.44 mV 0.35 ns later, when the tail
stopped, while the faster node, integ_n, fell from 0.86 V to 0.29 V. The
sign was that of inp falling, and inp's only direct path to integ_n is its
cancel device. Once integ_n falls below inp less a low-Vt threshold, about
0.4 V there, a channel forms under the cancel device and its whole gate
capacitance, about 40 fF against 5 fF of overlap, follows the node. At ff,
1.98 V, 125 C the same deck stopped the node at 0.52 V and read 0.67 mV. In
the same deck the cancel devices removed gave +5.90 mV (the pair's own
overlap and triode), low-Vt cancel devices -2.44 mV and regular-Vt cancel
devices -0.60 mV.

The cancel devices are now regular-Vt nfet_01v8 of the same size. In the
drawing each cancel finger keeps 0.42 um of drain on either side to the
low-Vt input fingers (lvtn.3b asks 0.415 um), and the schematic gives the
wider drains' areas. Both added node capacitance: the span at slow fell from
25.90 mV to 25.06 mV and the first step at ff, 27 C and 1.8 V from 3.36 mV
to 3.26 mV (``signoff sim ... cmp_trim`` in the work tree before the
commit), so the trim unit went from 1.0 um to 1.04 um of length, which restores
both (README, section 2). The decision at slow rose by 0.15 ns. The drawing
grew by 22 um2, and its systematic offset, extracted (``layout_offset``),
from 0.20 mV at tt and 0.04 mV at fast to 0.51 mV and 0.90 mV. A scratch copy with low-Vt cancel devices in the new geometry read
the same 0.51 mV and 0.90 mV, and one in the old geometry 0.20 mV and 0.04
mV, so the offset follows the channel router's new tracks beside the wider
drains, not the device.

The change of model also moved every seed's mismatch. ``signoff sim ...
cmp_search --corner fast --samples 10`` read untrimmed offsets of 0.27 mV
and 9.96 mV for seeds 3 and 7 on commit 61800b6 and 4.57 mV and 7.15 mV on
commit 4bd2f30, while a scratch copy with low-Vt cancel devices in the new
geometry and the new unit read the old seeds' offsets exactly. Whether the
low-Vt devices' own mismatch or a new draw of the kit's mismatch parameters
moved them was not separated. The ten seeds of ``cmp_search`` now meet 4 mV at every corner, which does
not answer note 1.17: fifty seeds at fast leave one over 4 mV (README,
section 3). The figures of the committed circuit at each corner and crossing
are in the README's results table and the crossed-corners record.

1.19 Drawn trim span below 25 mV at tt
---------------------------------------

The trim span of the drawn comparator had no extracted row. ``cmp_span``, a
three-code form of ``cmp_trim`` with a 20 ns strobe window, now runs in
``signoff/comparator.toml``, and on the drawing of commit b846e7f it read
24.24 mV up and 24.32 mV down at tt, 17.36 mV at slow and 32.58 mV at fast
(``signoff sim signoff/comparator.toml cmp_span``, extracted). The schematic
with its wire-load estimates reads about 11 mV more at tt (README, section
2). A trim unit's share of its node sets the span, and the drawn nodes were
larger than the schematic's in three ways.

- The netlist that signoff extracts with Magic counts the n-diffusion of each
  integration node twice. Every finger beside a shared drain gets half of it,
  and then the first cancel device, whose source and drain are the same
  node, is given the node's whole area as its source (as = 8.4 um2, ps =
  43.36 um). The node carries 14.7 um2 in the netlist against 8.4 um2
  drawn. With the narrower drains of commit 61800b6 it was 9.8 um2 against
  5.6 um2, so the wider drains of note 1.18 added 2.1 um2 of counted area
  that is not there. A scratch copy of the tt run with that source area set
  to zero read 26.84 mV. This is a fault of the extraction. It makes every
  extracted figure of the comparator pessimistic and is not mended here.
- The precharge's integration-node drains were its two end columns and the
  middle one (1.72 um2), where the schematic gives two (1.10 um2).
- Each integration node carries 21.1 fF of wiring against 3 fF estimated on
  the schematic.

Three changes were tried in turn, each measured by ``cmp_span`` at tt on the
extracted comparator (the smaller way), and all three are kept.

1. The precharge's drains are its two inner columns, and the schematic
   gives their drawn areas (ad = 1.25 um2, as = 1.72 um2): 24.61 mV.
2. The trim unit gates end on a 0.17 um poly bar 0.13 um beyond the
   diffusion instead of a 0.33 um bar 0.22 um out, which takes 4.6 um2 of
   poly off each node: 24.79 mV.
3. The pair's contact columns carry met1 only at their channel end, with li
   along the diffusion, which cuts the coupling of each integration node to
   the tail from 2.60 fF to 1.70 fF and its wiring to about 18.7 fF. The
   span now meets 25 mV each way at tt (README, section 2), and moved by
   0.02 mV with the maximum step halved.

The extracted span rose at slow and at fast as well. The systematic offset
read 0.51 mV at tt as before and 0.98 mV at fast against 0.90 mV, one step
of its bisection. A scratch copy of ``cmp_decision`` with a 20 ns window read
8.60 ns at slow against 8.78 ns before, while the bench itself, with its
7.5 ns window, leaves 20 of 24 strobes unresolved there against 19. The schematic changed only in the
precharge areas, and its figures are in the README's results table. The
span at slow stays listed, since the drawn nodes' wiring is still about six
times the estimate.

2. DAC and switches
===================

2.1 Input gate read high
------------------------

``switch_ron`` read 2.4 kOhm for the input gates at tt. The trapezoidal rule
rang in the current of the source that forces the plates, so the current
balance did not close. The transient of that bench uses gear integration.

2.2 Reference switch too weak at slow
-------------------------------------

``switch_ron`` read 2568 Ohm at slow, because the VCM NMOS saturates with the
plate at 1.2 V (Vgs = 1.02 V). The VCM switch became a transmission gate of
low-Vt devices and the VREFP PMOS went from 0.15 um to 0.2 um per unit,
which gives 1377 Ohm.

2.3 Boost capacitor bottom plate below ground
---------------------------------------------

At fast with vin = 1.2 V the bottom plate of the boost capacitor fell to
-0.45 V at the start of tracking, which put 2.4 V across one device. The plate
floated while the gate line took its charge. Its pull-down is now released
later and is wider (1 um to 3 um), and the connecting switch narrower (2 um to
1 um), which leaves a dip of -0.07 V.

2.4 Overshoot on the delayed track
----------------------------------

The bootstrap's delayed copy of track overshot to 2.12 V, because switching
nodes coupled onto the weak long-channel delay output. An internal buffer
now drives the gates that it fed.

2.5 Gate-line cascode over-stressed
-----------------------------------

The cascode in the gate-line pull-down saw 2.06 V across drain and source
in hold, because the pull-down was as strong as the cascode. The cascode was
doubled to 4 um, which gives 1.47 V.

Later, at slow with vin at 1.15 V, the cascode read 0.34 V over vdd at the
end of tracking: hold turned Xreset on together with Xbottom, so gate_low
fell to 0.57 V while the boost capacitor still held the gate line at 2.54 V.
Turning Xreset on through NOR(track, boost_bottom), once the capacitor was
down, left the gate line high while the bottom plate fell, and Xtie pulled
switch_gate down with the plate, so Xconnect stayed on: Xfollow saw 2.03 V
from gate to source and Xconnect's drain 0.50 V of forward bias into its
well at slow (0.33 V and 0.47 V at fast). That change was taken back.

The cascode now ends on a node of its own, clamp, which a diode-connected
PMOS (Xclamp, 8 um, well on boost_top) keeps within about 1.3 V of the gate
line, and a second low-Vt device (Xguard, gate on vdd) stands between clamp
and Xreset. However early Xreset pulls, neither the cascode nor the guard
sees more than vdd, and the gate line still falls with the top plate. Three
other repairs failed on probe decks of the DAC side:

- A diode-connected NMOS clamp carried only leakage while tracking, so its
  gate-to-bulk voltage of 2.9 V was judged against vdd, and the weaker path
  let the gate line lag boost_top, which forward-biased Xconnect's drain by
  0.26 V at fast.
- A low-Vt cascode of 4 um and then 8 um gated by vdd alone read 0.219 V and
  0.134 V at slow, since it only narrows the race between Xreset and the
  falling plate.
- A slower rise of hold, so that the plate fell first, left the gate line
  behind boost_top once Xconnect let go (0.43 V of forward bias at slow), as
  in the NOR attempt above.

The smaller kicks that the cascode had hidden were mended too: Xhold_n went
to 0.42 um, so that hold falls slowly and Xreset's channel charge leaves by
its source; 3.5 fF MOS capacitors on enable and delayed absorb the channel
charge of Xenable_p and the rise of bottom_hold; and the dummy bit's gate_vcm
rises through 0.42 um pull-ups. The bootstrap itself then read at most
0.087 V at every corner and at ss and ff with 1.62 V and 125 C, and the
worst devices at slow were the inverters of the weighted bits (note 2.9).

2.6 Top-plate droop from the comparator, not the switch
-------------------------------------------------------

``top_leak`` read 3.1 mV at fast with the comparator on the plates. The
comparator's tail floated in reset and charged through the input pair, which
is kickback, not leakage. The bench loads the plates with copies of the input
devices, and the tail is now held at vdd in reset (note 1.8). A window that
started at 4 ns, while the plates were still settling, read 0.1 mV at slow.
It now starts at 6 ns.

2.7 Bootstrap capacitor released before the gate line was up
------------------------------------------------------------

At ff, 1.98 V and 125 C with vin at 1.15 V, a probe of the bootstrap alone
showed the capacitor's bottom plate and switch_gate at -0.32 V 0.3 ns after
tracking started, which put 2.30 V across Xrelease and 2.10 V across Xstart.
Xbottom released the bottom plate within 0.2 ns, while the top plate was
still giving its charge to the gate line and before the gate line had turned
Xfollow on, so the floating plate followed the top plate down.

Three attempts followed, each judged by ``stress`` on the DAC side of the
converter (the bootstrap with its real gate line of about 90 fF):

- A longer release inverter (L = 4 um, then 8 um) held the plate longer but
  dumped its own channel charge into bottom_hold at the end of tracking,
  which fell to -0.62 V at ss and -40 C.
- A NAND of track and a delayed track, the delay from a minimum switch over
  a long, always-on device, released the plate too early in the converter,
  because delay_b shared its charge with the stack node, and the 295 fF
  capacitor losing charge to 90 fF of gate line took boost_top 0.42 V below
  vdd, which forward-biased Xcharge's drain into its well.
- The boost capacitor went to 17 um square (about 590 fF), a 10 fF MOS
  capacitor holds delay_b, and the NAND's stack has the late input on top so
  its middle node never floats low.

The worst excess over vdd in the bootstrap is now 0.09 V at tt, 0.14 V at
slow (Xenable_n, an edge kick on the enable node) and 0.13 V at fast
(Xrelease), and no junction of it is forward-biased beyond 0.17 V. The
enable inverter's PMOS has L = 0.3 um to soften the kick of switch_gate
above vdd when Xrelease turns off.

2.8 Bottom switch rebuilt at 40 transistors a bit
-------------------------------------------------

The first cut's switch was 62 transistors a bit with widths written as
expressions of its weight, which cost 12 s to 20 s of netlist expansion in
``switch_ron`` alone. It is now one subcircuit a weight with numeric widths,
39 devices and one MOS capacitor a bit (the dummy 15), and expansion of
``switch_ron`` takes 5 s to 8 s. The VCM switch is a low-Vt NMOS of
L = 0.3 um, because at L = 0.15 um body effect left 0.256 V of overdrive at
slow, and the first cut's PMOS half of that gate carried almost nothing
there. Four failures were met on the way:

- When up and dn fall as track rises, the VCM request rose before the
  delayed track arrived, and the MSB's VCM gate reached 1.48 V at slow,
  moving its plate by 0.17 V. An 18 fF PMOS capacitor on the request node
  slows its rise, and the VCM gate now stays under 3 mV.
- Long-channel devices tried for that delay overstressed their own nodes:
  three L = 0.5 um devices in series pushed an inner node to 2.24 V, and a
  long device switched by track kicked the request 0.27 V past the rails.
- An inner node of the VCM gate's NAND4 fell to -0.29 V at fast. In every
  stack the input that turns its device off first now sits nearest the rail.
- The first cut's long-channel delay chain in the DAC side overshot the
  rails by 0.25 V at fast. It is now minimum inverters loaded by 3 um MIM
  squares.

``switch_ron`` reads 128.6, 148.0 and 125.0 Ohm for the input gates and
1079.7, 1433.3 and 922.0 Ohm for the MSB's references at tt, slow and fast
(schematic). ``cdac_step``, run by hand, settles the MSB to 0.25 LSB in
2.04 ns at slow and 1.26 ns at fast. A reset in the middle of a conversion
can leave charge on the top plate when the top switch closes before the
plates reach VCM, which a hand estimate puts at -0.24 V on a VREFN plate. It
was not simulated.

2.9 Inverter outputs lifted in the weighted bits
------------------------------------------------

With the bootstrap mended, ``stress`` read 0.133 V at slow on bit 6's Xro_n
and 0.101 V to 0.118 V on the refn_off and vcm_off inverters of bits 1 to 4,
and 0.111 V at ff, 1.98 V, -40 C on bit 7's Xoff_n. At ss and -40 C,
the NMOS threshold plus the PMOS threshold's magnitude is about vdd, so a
regular NMOS turned on only after the PMOS beside it had let go, and the
rising input's overlap lifted the floating output. The NMOS that takes vcm_off, refn_off or gate_input low is now
low-Vt in every weighted bit. Three more kicks then showed:

- In bits 1 and 2 a fast gate_vcm edge still lifted the small vcm_off node.
  gate_vcm and gate_refn now rise through minimum pull-ups in bits 16 to 1,
  and bit 32's gate_refn driver is half the MSB's for half its gate.
- At ff and -40 C a falling up line made gate_refp rise fast enough to lift
  bit 7's vcm_off through the 2 um gates it drives, and gate_input did the
  same in bit 6 at the end of tracking. Xoff_p is 2.1 um in bit 64 and
  1.26 um in bit 32.
- A smaller Xro_p let vcm_hold lift refn_off at the start of tracking
  (0.114 V at ff, -40 C) and did not soften the kick from gate_refn, so it
  was taken back. A softer gate_refn without the low-Vt Xgi_n1 lifted
  gate_input to 0.109 V at slow.

Every bit keeps its 40 transistors. ``stress`` reads 0.090 V at tt, 0.098 V
at slow (the top switch's buffer) and 0.0997 V at fast and at ff, 1.98 V,
-40 C, where bit 2's gate_input stage and the bootstrap's Xlate_n set the
figure with almost no margin. ``switch_ron`` and ``cdac_step`` at slow and
fast are unchanged within 0.1 ns and 1 Ohm (MSB settled in 2.00 ns at slow).

3. SAR logic
============

3.1 Extra clock inverters
-------------------------

The falling-edge copy registers had an asynchronous set, and the kit has no
negative-edge flip-flop with set alone, so each mapped to a flip-flop with
its own clock inverter. The copies now reset to 0, and the idle value comes
from the busy term, so they map to dfrtn_1.

3.2 Pulse on dn7 at the capture edge
------------------------------------

At edge 3 the transistor netlist showed a 0.27 ns full-swing pulse on dn7
before up7 won. The pointer races the decision register, which still holds
the previous decision, and bit 7's decision passes one more inverter. The
comparator is in reset at that moment and the floating top plate conserves
charge, so the first cut accepts it. ``adc_dc`` shows the DAC settling
after it.

3.3 Logic rebuilt with registered DAC lines
-------------------------------------------

The first cut drove up and dn through gates fed by registers that change at
one edge (note 3.2) and parked the top plates by decoding up7 AND dn7. Every
DAC line is now the output of a flip-flop. A version with a three-bit cycle
counter beside track and park came to 1271 transistors, over the 1200
budget, because it needs three more flip-flops and a decoder. The bit
select is now decoded from the SAR register itself (bit k is decided once
up[k] or dn[k] is set), which gives 1153 transistors. The comparator's
enable register equalled NOT park in every state, so park gates the strobe
clock. An Icarus testbench outside the project (every code, back-to-back
conversions, resets in several cycles, start pulsed and held) passed on the
RTL and on the synthesised netlist with the kit's functional models. A
decision that is still between the rails at its capture edge can leave both
lines of its bit low, and the bit is then taken again one cycle later, which
makes that conversion one clock longer. The converter benches count such
strobes as unresolved.

4. Converter benches
====================

4.1 Power measure failed
------------------------

A ``.meas ... param=`` line that combined three averages failed in
ngspice's parameter substitution ("insertnumber: fails") after printing a
value, so the power row had no value. The power is now one average of
the summed source power, written with ``par()``.

4.2 Converter run time
----------------------

One ``adc_dc`` run (eight conversions, 1.78 us) took 26 CPU-minutes at tt,
against a 5 CPU-minute budget. The run has about 3000 transistors, 1854 of
them in the logic. Device evaluation takes three quarters of the time, and
netlist expansion takes about 90 s. A larger TMAX (1 ns), device bypass,
gear integration and a looser reltol each changed the time by less than
10 %.

4.3 Converter runs stopped for lack of memory
---------------------------------------------

A first version of ``adc_ripple`` ran its three cases as three ngspice
processes side by side to save wall time. In the clean-clone CI run ten
converter processes ran at once, each holding about 2.15 GB, and the kernel
killed the ``adc_dc`` run at tt and one ripple case at slow. The three cases
now run one after another in one session, so at most seven converter runs
(about 15 GB) are alive at once on an eight-core machine.

4.4 Transient simulated twice
-----------------------------

Under ``ngspice -b`` a deck whose netlist holds a ``.meas`` and whose
control block runs the transient simulates it again after the control
block, so ``adc_dc`` spent half its time on a second run. Every control block
now ends with ``quit``.

4.5 Latch regeneration stepped over
-----------------------------------

Two conversions at fast (codes 10 and 45) with the first cut's circuits were
run four ways, saving the top plates and the comparator outputs. A 0.5 ns
maximum step gave 3 wrong decisions and one unresolved strobe in 16, with the
wrong decisions at residues of -4.0, +13.1 and +21.7 mV. A 0.1 ns maximum
step, and a 0.5 ns maximum step with breakpoints every 0.1 ns or every
0.25 ns for 2.5 ns to 3 ns after each strobe, all decided every strobe and
agreed on every residue within 0.1 mV. Their transient times were 248 s,
522 s, 385 s and 233 s on a loaded machine, so the converter decks use the
0.25 ns breakpoints after every falling clock edge with a 0.5 ns maximum
step elsewhere (``vfine`` in ``benches/adc_setup.sp``). ``make accuracy``
halves both and tightens reltol to 1e-5.

5. Trim search bench
====================

5.1 Second analysis after the cosimulation hung
-----------------------------------------------

An ngspice session cannot run a second analysis once the d_cosim circuit
with Icarus has run, and it hung there. ``cmp_search`` writes the search
circuit and the measurement circuit from marked sections of one file, with
the same devices in the same order, and the search circuit's control block
loads the second with ``source``. The same seed gives the same mismatch in
both, which was checked against the decisions of the search with the noise
off.

5.2 Conditional sections broke the kit's parameters
---------------------------------------------------

``.if`` and ``.endif`` in the deck gave "Undefined parameter [crdlm3]",
because they broke the order of the kit's parameters. The script splits the
marked sections instead.

5.3 Timestep too small at the noise steps
-----------------------------------------

The held noise value changed on a clock edge, and later on the start pulse,
which stopped the run with "Timestep too small". The noise now changes 1 ns
after the strobe falls, start rises at 5 ns, and offset steps come 5 ns after
a strobe.

5.4 Trip points moved with the time step
----------------------------------------

At the default reltol the trip points moved by up to 0.4 mV with the time
step, and a 200 ps TMAX moved them by about 3 mV, so seed 1 at fast flipped
between codes -1 and 0. Both circuits of ``cmp_search`` use reltol = 1e-4.
The other decks still run at the default, so their figures carry an error of
this size. The same sensitivity may explain part of the converter's
fast-corner errors (notes 1.9 and 4.2), which moved between runs with
TMAX = 0.2 ns and 0.5 ns.

5.5 Offset grows towards fast
-----------------------------

Seed 8's untrimmed offset grows from about 3.3 mV at 27 C to 6.68 mV at fast,
and with the comparator before the tail change seed 1 went from 3.0 mV to
4.10 mV, just under the first step, so the search kept code 0 and the part
read 4.10 mV at fast. The plan treats the offset as fixed while the trim
drifts. With the present comparator all 30 samples are within 3.40 mV, and
the drift of the offset itself is open.


6. Comparator layout
====================

The comparator and both trim banks are drawn by ``layout/comparator.py``
with a cross-quad input pair in two rows, lvt dummies at the row ends,
mirrored banks of identical units in common-centroid order with dummies, and
one track a net in routing channels between the rows. ``signoff run
signoff/comparator.toml`` read 2469.8 um2, no DRC violation in the KLayout
deck or Magic, an LVS match of 104 devices and 12 ports, and 391.5 fF of
extracted wiring. With the sizes of note 1.14 it read 2366.3 um2 and 389 fF,
and with the routing and trim units of note 6.4 it reads 2194 um2 and
351.5 fF, still DRC clean with an LVS match.

6.1 Asymmetric wiring gave systematic offset
--------------------------------------------

Each of the following moved the extracted trip point at code 0 by millivolts
and was mended by drawing the two sides as mirror images:

- The cross-quad puts a drain of each integration node beyond the axis, and
  unequal tracks left 1.2 fF between integ_p and integ_n (3.2 mV at tt). The
  tracks now swap at the axis.
- inp and inn were routed as unrelated nets, so clk coupled 4.7 fF into inn
  and 0.8 fF into inp (4.8 mV). They are now a mirrored pair.
- A one-sided spine for run_b beside latch_p gave latch_p 1.9 fF more
  coupling than latch_n (10.6 mV at tt, 25.7 mV at fast). Every centre net
  now takes a mirrored pair of spines.
- The tail_on driver and the tail sat at one end of the centre and the
  precharge release at the other (4.6 mV at tt). Both are now split to both
  ends of the centre.
- clk_b's outermost track lay beside inp, 0.23 fF more than beside inn, which
  kicked 0.55 mV into the inputs before the decision. The supply now takes
  the outermost track of each channel.

The extracted offset is now 0.20 mV at tt and 0.74 mV at fast.

6.2 Drawing slips
-----------------

A metal closing that filled notches merged a via pad of one net with another
net's stub 95 nm away, so LVS showed every net shorted while DRC stayed
clean. Gaps are now filled only between pads of one net on one track. Magic's
LU.2 rule wanted taps within 15 um of the pair's diffusion, and taps were
added beside the pair. One gate stub per trim unit across a 5 um row added
about 2 fF to each integration node, so the unit gates are joined by a met1
bar.

6.3 Extracted comparator too slow at slow
-----------------------------------------

At ss, 1.62 V and -40 C the extracted comparator leaves 19 of 24 strobes of
``cmp_decision`` unresolved, with the timed ones at 6.65 ns against 3.68 ns on
the schematic without its wire loads. clk_b falls 0.39 ns after clk (0.05 ns
on the schematic), the tail 0.90 ns (0.17 ns), pre_b rises at 1.90 ns
(0.73 ns) and the latch fires at 5.72 ns (3.36 ns). Two passes cut the wiring
from 422 fF to 391 fF. Scaling every extracted wiring capacitor gave 4.02 ns
at 0 %, 4.88 ns at 20 % and 6.06 ns at 50 %, and widening the release, latch,
clock and tail-enable drivers twofold to threefold at full wiring still left
10 to 20 strobes unresolved. The channel route cannot reach the roughly
100 fF that the 5 ns limit needs, and even without wiring the extracted
devices miss the 4 ns budget. The comparator must become faster at slow and
its latch, output latch and control block must be placed by hand. Until then
the comparator is not returned to the converter, and the extracted kickback
(1.17 mV at fast against 0.28 mV on the schematic) and an edge kick of
vdd + 0.14 V on Xtail_on_n's gate (clk coupling 6.7 fF into run_b) are open.

With the comparator of notes 1.14 and 1.15 the drawing measured 2366 um2 and
389 fF of wiring, and 20 of 24 strobes stayed unresolved at slow. A placement
with the latch on the axis of the two upper rows, the control logic split to
either side and the latch spines kept 1.4 um from every other spine cut the
latch nodes from 17.9 fF to 7.4 fF and 8.0 fF of wiring. The control nets
grew (tail 39 fF, run_b 34 fF, clk_b 27 fF), the integration nodes stayed at
22 fF because their spines cross the bank-bit channel, the asymmetric latch
tracks raised the systematic offset from 0.35 mV to 1.21 mV at tt, and the
strobes at slow still did not resolve. That placement was not kept. The next
one should put the tail and its release device in the pair rows, give the
centre nets a single spine on the axis, place the precharge beside the latch
tails and keep the bank bits out of the channels that the integration nodes
cross.

A third placement took the bank drivers and the sign inverter out of the
latch rows into two rows of their own below the pair, so that the channels
between the latch rows lost the trim bits and the bank plates (12 and 17
tracks became 7 and 13). The latch nodes fell to 15.0 fF and the wiring to
334 fF, at 2874 um2. Moving the control logic into two rows of its own
above the latch, with the latch rows' centres left empty, brought the latch
nodes to 9.0 fF and the wiring to 310 fF, at 3285 um2, while the
integration nodes stayed at 21 fF and the tail at 35 fF. The control logic
at the right end of the latch rows instead gave 368 fF. In every case the
strobes at slow stayed unresolved, the systematic offset stayed at 0.35 mV
to 0.51 mV, and the area went over the 2500 um2 budget, so none was kept.

These runs were scratch copies of the tree. Copies of the schematic with each
wire load set to its extracted value were timed with ``cmp_decision`` at slow
to find the cause:

.. list-table:: Decision time at slow against the wiring (schematic with wire loads)
   :header-rows: 1

   * - Wire loads
     - Decision
   * - estimates of the schematic (19 fF in all)
     - 4.18 ns
   * - extracted values on the latch nodes only
     - 5.48 ns
   * - extracted values on the integration nodes only
     - 5.09 ns
   * - every extracted value at 25 %, 35 % and 50 %
     - 4.92, 5.28 and 5.81 ns
   * - every extracted value at 70 % or more
     - unresolved
   * - a compact drawing, 100 fF (integration nodes 8 fF, latch 4 fF, tail 8 fF, outputs 6 fF)
     - 5.05 ns

The comparator itself is too slow at slow for any drawing. With the pair at
0.6 V and ss, -40 C, its whole current is 35 uA (22 uA and 13 uA at the
trip point of code +15, with the 100 fF drawing of the table), the
integration nodes carry 45 fF and 80 fF, and the latch fires about 3.8 ns
after the precharge lets go, once the nodes have fallen about 1 V. With that
drawing, a pair 1.5 times wider saved 0.47 ns, latch tails of 0.5 um instead
of 0.7 um 0.40 ns, a 7.2 um tail 0.22 ns, doubled control and output drivers
0.15 ns, 4 um latch tails 0.11 ns and a low-Vt NMOS latch 0.04 ns, while a
0.35 um pair cost 0.12 ns. The 0.5 um latch tails alone, run through
``signoff sim`` on the schematic, gave 3.84 ns at slow and a kick of 0.56 mV
at fast, against 4.18 ns and 0.79 mV before the fingers of note 1.16 were
corrected, and a 20-seed scratch deck put the drift from ff, 27 C to ff,
125 C of that variant with doubled drivers at 0.97 mV rms against about
0.8 mV. These runs predate note 1.16. The comparator must find about 1.5 ns
at slow, from more pair current at 0.6 V or less node capacitance, before a
hand-placed latch and control block can meet the 5 ns limit extracted. This
is the third recorded attempt, and ``decision_time`` of the drawn comparator
stays open. The wider comparator of note 1.16 (3.87 ns at slow on the
schematic, 365 fF drawn) still left 14 of 24 strobes at slow unresolved, and
the present one with the drawing of note 6.4 leaves 20 of 24, with the
timed strobes at 6.67 ns.

6.4 Trim bits and trim units
----------------------------

The trim bits ran across the full width in both channels between the latch
rows and coupled about 2 fF each into pre_b, outn, reset_b and run_b. They
now cross the axis only in the outermost channel above the N row, on its
outer tracks, and reach the other channels through a spine at the outer
end of each side, which took the wiring from 389 fF to 354 fF.

With the wider pair of note 1.16 the pair rows were 7.5 um tall, and the
0.42 um tall trim units standing side by side along them made the rows
52.6 um wide (2792 um2). The units are now turned on their side: the units
of one bit share a column of diffusion, with one met1 strap for the bit's
plate and a poly bar joining the gates, so a bank row is eight columns at a
1.35 um pitch. Banks in rows of their own measured 2757 um2, because each
thin row brings two routing channels. Units placed right beside the pair's
taps moved the bank-bit spines inwards and pushed outp and outn onto the
tracks beside the latch nodes, which raised the offset at fast to 1.21 mV,
so each bank sits 3.5 um out from the tap. A met1 bar over a contact at
every unit gate, beside each column's plate strap, added 1.3 fF to each
integration node against the poly bar. That comparator measured
2400.7 um2. With the present sizes the drawing measures 45.59 um x
48.13 um = 2194 um2 with 351.5 fF of wiring (integration nodes 20.9 fF and
21.3 fF, latch nodes 16.4 fF and 16.1 fF, tail 32.3 fF) and an offset of
0.20 mV at tt and 0.04 mV at fast (``signoff run signoff/comparator.toml``).
