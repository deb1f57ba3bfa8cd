# tundra-sar

tundra-sar is an 8-bit, 5 MS/s differential successive-approximation ADC hard
macro on SKY130 for power-management telemetry. A charge-redistribution DAC
with bottom-plate sampling and VCM-based switching feeds a double-tail
comparator whose integrating first stage carries binary-weighted NMOS-capacitor
trim banks. The comparator offset is trimmed by a tester search over a 5-bit
code. The SAR logic is SystemVerilog synthesised to sky130_fd_sc_hd and is
simulated as its transistor netlist inside every converter run.

Every block exists as hand-written transistors and the whole converter
converts in ngspice at the three corners. The comparator with both trim banks
is drawn by a klayout.db script and is clean in DRC and LVS, but its extracted
netlist does not decide at the slow corner, so every row still runs on the
schematic. With the drawn comparator the trim span falls short of 25 mV
each way at slow, and the converter's codes at slow, quiet and under ripple,
are more than 1 LSB off, because its decisions reach the logic's registers
too late for the capturing edge. The model, the logic's own testbench and
flow, and the datasheet are still to come (section 5).

## 1. Block diagram

```
 vinp --1k--+                                       trim[4:0]
            v                                           |
 vrefp vcm vrefn -> cdac (P) -- top_p --+               v
                                        +--> comparator --> sar_logic --> code[7:0], done
 vrefp vcm vrefn -> cdac (N) -- top_n --+    (two trim     (kit cells)
            ^                                 banks)   ^     |
 vinn --1k--+      track, park, up[7:1], dn[7:1]   clk_cmp   |
                       <------------------------------------+ <-- clk, rst_n, start
```

The blocks are one subcircuit a file in `circuits/` (bootstrap,
bottom_switch with one subcircuit a weight, top_switch, cdac, trim_bank,
comparator, sar_adc) and `rtl/sar_logic.sv`. The ports and timing are those of
the architecture. Every DAC control line is a flip-flop output: track is high
in cycles 0 and 1, park holds the top plates at VCM while idle and while
tracking, and up[k] or dn[k] rises at the edge that captures bit k and falls
at edge 10. The logic is 1153 transistors as kit cells.

## 2. Results

The table below gives each row of the specification and the project's own
checks on the schematic (the converter rows on the whole transistor
converter with the synthesised logic as kit-cell transistors). No figure
comes from an extracted layout except the layout rows, and none from the
model. Unless the Run column says otherwise, a figure comes from one
`signoff run signoff/sar_adc.toml -j 5` of the circuits of commit 5d0f5c0;
the rows that it judges at one corner only were run at the other corners by
`signoff sim` on the same circuits, and "--at" marks a run with a changed
supply or temperature.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Trim span each way (`cmp_trim.span_mv`) | >= 25 mV | 35.25 | 25.63 (a) | 45.70 | cmp_trim |
| First trim step at 27 C, 1.8 V (`cmp_trim.shift_p01_mv`) | <= 3.4 mV (budget) | 3.13 | 2.89 (ss) | 3.36 (ff) | cmp_trim --at |
| Trimmed offset, worst of 10 seeds (`cmp_search.trimmed_offset_mv`) | <= 4 mV | 2.62 | 2.77 | 3.16 (b) | cmp_search |
| Untrimmed offset, worst of 10 seeds (`cmp_search.untrimmed_offset_mv`) | reported | 4.96 | 4.10 | 7.15 | cmp_search |
| Decision time, 1 mV at full trim (`cmp_decision.decision_ns`) | <= 5 ns at slow | 2.07 | 4.69 | 1.31 | cmp_decision |
| Comparator noise, estimate from .noise (`cmp_noise.noise_mv`) | <= 0.5 mV (stretch) | 0.160 | 0.113 | 0.224 | cmp_noise |
| I/gm of the input pair (`cmp_bias.i_over_gm_mv`) | printed (own) | 58.9 | 43.4 | 80.3 | cmp_bias |
| Kickback at codes -15, 0, +15 (`cmp_kickback.kickback_mv`) | <= 1 mV (own) | 0.086 | 0.086 | 0.089 | cmp_kickback |
| Kickback at fast and -40 C (`cmp_kickback_cold`) | <= 1 mV (own) | | | 0.10 | cmp_kickback --at |
| Kickback at 1.62 V and 125 C (`cmp_kickback_low_supply_hot`) | <= 1 mV (own) | | (d) | (d) | cmp_kickback --at |
| Eight DC inputs (`adc_dc.code_error_lsb`) | <= 1 LSB | 0 | 0 (a) | 0 | adc_dc |
| Unresolved strobes (`adc_dc.unresolved_strobes`) | 0 (own) | 0 | 24 | 0 | adc_dc |
| Wrong decisions (`adc_dc.wrong_decisions`) | 0 (own) | 0 | 0 | 0 | adc_dc |
| DAC line glitches (`adc_dc.dac_glitches`) | 0 (own) | 0 | 0 | 0 | adc_dc |
| Power at 5 MS/s (`adc_dc.power_uw`) (c) | <= 400 uW at tt | 88.9 | 70.0 | 144.4 | adc_dc |
| Code shift under ripple (`adc_ripple.code_shift_lsb`) | <= 1 LSB | 0 | 0 (a) | 0 | adc_ripple |
| Unresolved strobes under ripple (`adc_ripple.unresolved_strobes`) | 0 (own) | 0 | 71 | 0 | adc_ripple |
| Input gates of one side (`switch_ron.gate_ron_ohm`) | <= 2000 Ohm (own) | 131.1 | 152.2 | 126.8 | switch_ron |
| MSB reference switches (`switch_ron.reference_ron_ohm`) | <= 2000 Ohm (own) | 1079.7 | 1433.3 | 922.0 | switch_ron |
| Top switch (`switch_ron.top_ron_ohm`) | <= 3000 Ohm (own) | 314.3 | 485.7 | 286.7 | switch_ron |
| Top-plate droop over 19 ns (`top_leak.droop_mv`) | <= 1 mV at fast (own) | | | 0.0065 | top_leak |
| Device stress, worst over vdd (`stress.overstress_v`) | <= 0.1 V (own) | 0.090 | 0.098 | 0.0997 | stress |
| Junction forward bias (`stress.forward_bias_v`) | <= 0.3 V (own) | 0.185 | 0.150 | 0.220 | stress |
| Offset left by the search on injected offsets (`offset_injection.residual_mv`) | <= 4 mV (own) | 2.93 | 3.63 | 2.93 | offset_injection |
| Comparator area, drawn (`comparator.area_um2`) | <= 2500 um2 | 2216 | | | signoff run comparator |
| Trim span each way, drawn and extracted (`cmp_span.span_mv`) | >= 25 mV | 25.18 | 18.05 (e) | 33.81 | signoff run comparator |

(a) The schematic's figure. The drawn comparator, extracted, fails each of
these three rows at slow (`comparator_extracted` in `signoff/pending`).

(b) Met by a new draw of ten seeds. With the cancel devices' change of
model every seed's untrimmed offset at fast moved (design notes, note
1.18), so these ten parts are not the ten of which 2 missed 4 mV before
(note 1.17). That note's argument, that the search leaves up to one step,
which grows to fast, does not depend on the cancel devices, and fifty seeds
at fast leave one over 4 mV (section 3).

(c) Drawn by the logic as the kit's cell netlists, which carry no wiring,
and the schematic comparator. A drawn macro, with its cells and comparator
extracted, draws more.

(d) At ss and at ff with 1.62 V and 125 C; the figures are those of the
ss_1v62_125c and ff_1v62_125c crossings in `doc/crossings.rst`, made by the
same bench at the same settings.

(e) Not met, and listed as trim_span_slow of the drawn comparator. The two
layout rows come from one `signoff run signoff/comparator.toml` of commit
5d0f5c0 (design notes, note 1.19).

The comparator is a 20 um pair in four 5 um fingers with regular-Vt cancel
devices, 0.7 um latch tails and a 0.42/1.04 um trim unit (design notes,
notes 1.16 and 1.18). The SNDR and model rows have no model yet.

Every converter figure above comes from decks that put a breakpoint every
0.25 ns for 2.5 ns after each falling clock edge, with a 0.5 ns maximum step
elsewhere. Two conversions at fast with the first cut's circuits gave 3 wrong
decisions and one unresolved strobe in 16 at a plain 0.5 ns step and none
with these breakpoints, at no extra cost (design notes, note 4.5). `make
accuracy` reruns `adc_dc` at tt, slow and fast with both steps halved and
reltol = 1e-5 and compares the codes and strobe figures; its result is in
section 4.

At slow the comparator takes the decision time above from the strobe to its
output for 1 mV at full trim, so some strobes at slow (the unresolved rows
above) still show the previous decision 3 ns after the strobe. Every captured bit agrees with its residue and every
code is exact, so this is the comparator's speed at slow against the 3 ns
window, and it is listed.

## 3. Running it

The project needs the tools of this machine kind on PATH: ngspice 45, yosys
with read_slang, Icarus Verilog, Magic, Netgen, GNU make, Python 3 with the
klayout module, and `signoff`, the project's sign-off command, installed in
/opt/signoff. SKY130 must be under $PDK_ROOT (sky130A). Only a `signoff run`
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the list of open items in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
make setup convert    # installs pytest, synthesises the logic, converts the eight inputs at tt
make test             # unit tests, then signoff run on signoff/comparator.toml and signoff/sar_adc.toml
```

`make convert` prints the eight codes and their expected values. `make
layout` draws the comparator into build/layout/comparator.gds and `make
layout-png` renders `doc/comparator_layout.png`. `.ci/run` does `make setup`,
`make clean-logic` and `make test`, and prints `signoff/pending` and the
run's CPU time (user and system, with the core count) at the end.

Three records are make targets outside CI: `make accuracy` (the step check
above), `make crossings` (the short benches at the crossed corners, recorded
in `doc/crossings.rst`) and `make mismatch` (200 seeds of the trim search at
each corner, not run with 200 yet). `make mismatch SEEDS=50 CORNERS=fast` on
commit 5d0f5c0 left 1 of 50 seeds over 4 mV at fast (seed 16, 4.34 mV,
which kept code 0 at 27 C), with the next two at 3.87 mV, so the trimmed
offset at fast is listed in `signoff/pending` although the ten seeds of CI
meet it.

## 4. Verification

All converter and comparator benches are in `signoff/sar_adc.toml` and run at
the corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
high R and C) and fast (ff, 1.98 V, 125 C, low R and C). The drawn comparator
has its own configuration, `signoff/comparator.toml` (kind analog), whose run
draws the GDS check: KLayout and Magic DRC, Magic and netgen LVS against the
schematic without its wire-load estimates, and extraction. Its rows are the
decision time at slow, the systematic offset and the trim span, on the
extracted netlist. The span is judged at slow by a row of its own, which is
listed as not met, so that a miss at tt or fast fails CI.

Cost. One `adc_dc` run (eight conversions, 1.78 us of simulated time, about
1900 transistors of which 1153 are the logic's) took 10.3 CPU-minutes at tt
(617 s: 97 s of netlist expansion, 28 s of parsing, 521 s of transient,
10212 time points) and held 1.7 GB, on this eight-core machine with other
runs beside it. The first cut took 16 CPU-minutes. The budget is 5, so
`ci_time` stays in `signoff/pending`. Loosening reltol to 2e-3, trtol to 20
or changing to gear integration each moved the time by under 10 % on a
two-conversion run, and gear made it slower. `adc_ripple` switches its ripple
on with `alter` instead of `alterparam` and `reset`, which keeps the expanded
netlist and saves about 125 s in each of its second and third runs. One trim
search takes about 2 CPU-minutes, so `cmp_search` (10 seeds) and
`offset_injection` (8 searches) at three corners add about 100 CPU-minutes.
Two clean-clone CI runs on this eight-core machine, with nothing else
running, printed 219 CPU-minutes in 38 minutes of wall time (commit
5860141; 216.8 user, 2.4 system, as `.ci/run` prints them) and 143
CPU-minutes in 25 minutes (commit 8d88bec, the same benches; 141.8 user,
1.7 system), in which the `adc_dc` run at tt took 4.5 minutes of wall time
on its one thread. The same benches cost about half as much again in one
run as in the other, and the runs of commits 61800b6 and 29dc600 printed
379 and 371 CPU-minutes (the latter in 63 minutes, with the drawn
comparator's `cmp_span` adding about 4), so the budget is not held with
margin and `ci_time` stays in `signoff/pending`.

Numerical accuracy. `make accuracy` was run in full in the work tree on the
circuits of commit 5d0f5c0. Each corner's `adc_dc` ran from signoff's own
deck and then again with tmax and fine_step halved (0.25 ns and 0.125 ns,
the breakpoint window kept at 2.5 ns) and reltol = 1e-5. The following
table gives the result (schematic).

| Corner | Codes, both runs | Codes moved | Unresolved, wrong, glitches (base and finer) |
|---|---|---|---|
| tt | 10 45 80 115 140 175 210 245 | 0 | 0, 0, 0 and 0, 0, 0 |
| slow | 10 45 80 115 140 175 210 245 | 0 | 24, 0, 0 and 24, 0, 0 |
| fast | 10 45 80 115 140 175 210 245 | 0 | 0, 0, 0 and 0, 0, 0 |

No code moved at any corner. The target reports slow as failed because
strobes are unresolved 3 ns after the strobe in both runs, the same count,
which is the comparator's speed at slow (section 2), not the time step.

## 5. Open items

The list of open items is `signoff/pending`. It holds every row that is not
met and every part of the specification that is not built yet.

## 6. Documents

- `doc/design_review.rst` keeps the review of the plan and of the first cut,
  with the run or test that covers each finding.
- `doc/design_notes.rst` keeps each design failure met, with its cause and fix.
- `doc/crossings.rst` keeps the crossed-corner runs.
- `doc/comparator_layout.png` is the drawn comparator with both trim banks.
