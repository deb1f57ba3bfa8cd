cmp_kickback: differential disturbance of floating top plates at a decision
* ----------------------------------------------------------------------------
* cmp_kickback.sp  Kickback onto floating top plates
* ----------------------------------------------------------------------------
* Each input is a DAC side of about 1 pF whose top plate floats, as during a
* conversion, at VCM +-0.5 mV, and the comparator is strobed once for a full
* 10 ns evaluation phase and then reset. This is done at trim codes -15, 0
* and +15, each with both signs of the input. kickback_mv is the largest
* change of v(inp) - v(inn) from its value before the strobe, over the
* evaluation phase, in any of the six runs.
*
* The inputs stay near zero at every code. A trimmed comparator decides near
* zero, and an input placed on the trip point of code 15 with no offset to
* cancel would add the pair's channel charge in proportion to the input,
* which scales the residue but moves no decision. At +-15 both runs therefore
* decide the same way, and the integration nodes fall apart at the full trim
* ratio, which is the largest disturbance of the trim.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/trim_bank.sp
.include ../circuits/comparator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.6

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

Vdd        vdd        0 {vdd}
Vcm        vcm_source 0 {vcm}
Rcm        vcm_source vcm 50

* ----------------------------------------------------------------------------
* Floating top plates on the DAC capacitance
* ----------------------------------------------------------------------------
* The DAC side is one cap_mim_m3_1 of about 0.9 pF with its bottom plate at
* VCM through a switch, plus estimated top- and bottom-plate parasitics. The
* top plate gets its level through 1 GOhm, a time constant of 1 ms, so it
* floats over the strobe.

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

* ----------------------------------------------------------------------------
* Clock and trim code
* ----------------------------------------------------------------------------
* One strobe, clk high from 1.5 ns to 11.5 ns, then reset.

Vclk       clk_source 0 pwl(0 0 1.5n 0 1.6n {vdd} 11.5n {vdd} 11.6n 0)
Xclk_buf   clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

Vtrim4     trim4_source 0 dc 0
Vtrim3     trim3_source 0 dc 0
Vtrim2     trim2_source 0 dc 0
Vtrim1     trim1_source 0 dc 0
Vtrim0     trim0_source 0 dc 0
Rtrim4     trim4_source trim4 1k
Rtrim3     trim3_source trim3 1k
Rtrim2     trim2_source trim2 1k
Rtrim1     trim1_source trim1 1k
Rtrim0     trim0_source trim0 1k

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
* cmp_load is the flip-flop input that each output drives in the converter.

.subckt cmp_load d vdd vss
Xflop vss d vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends cmp_load

Xdut   inp inn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 comparator
Xloadp outp vdd 0 cmp_load
Xloadn outn vdd 0 cmp_load

* The SR latch starts with outp low in every run.
.ic v(outp)=0

.control
set num_threads=1
* The default reltol moved trip points by up to 3 mV with the time step.
option klu
option reltol=1e-4
save v(inp) v(inn) v(vdd) v(outp) v(outn) v(xdut.latch_p) v(xdut.latch_n)

* Every vector is made before the first analysis, so that it lives in the
* constant plot and survives destroy.
let codes     = vector(3)*15 - 15
let kicks     = vector(6)
let earlies   = vector(6)
let residuals = vector(6)
let supply    = 0
let code      = 0
let level     = 0
let polarity  = 0
let input     = 0
let winner    = 0
let run       = 0
let k         = 0
let fail      = 0
let last      = 0
let base      = 0
let rise      = 0
let fall      = 0
let worst     = 0
let early     = 0
let left      = 0

op
let supply = v(vdd)
destroy all

* ----------------------------------------------------------------------------
* Strobes at codes -15, 0 and +15, both input signs
* ----------------------------------------------------------------------------

while k < 3
  let code = codes[k]
  let level = 0
  if code < 0
    let level = supply
  end
  alter vtrim4 dc = level
  let level = supply*abs(code)/15
  alter vtrim3 dc = level
  alter vtrim2 dc = level
  alter vtrim1 dc = level
  alter vtrim0 dc = level

  let polarity = 0
  while polarity < 2
    let input = 0.5m - polarity*1m
    alter vinp dc = input
    let input = -input
    alter vinn dc = input
    tran 10p 20n 0 10p
    let last = length(v(vdd)) - 1
    let run  = 2*k + polarity

    * outp follows the input at code 0, and +15 puts the trip point above it
    let winner = -code
    if code = 0
      let winner = 1 - 2*polarity
    end
    if winner > 0 & v(outp)[last] < 0.9*supply
      let fail = fail + 1
    end
    if winner < 0 & v(outn)[last] < 0.9*supply
      let fail = fail + 1
    end

    let difference = v(inp) - v(inn)
    let split = abs(v(xdut.latch_p) - v(xdut.latch_n))
    meas tran before find difference at=1.4n > /dev/null
    meas tran decided when split=supply/2 rise=1 > /dev/null
    meas tran peak_high max difference from=1.4n to=11.5n > /dev/null
    meas tran peak_low min difference from=1.4n to=11.5n > /dev/null
    meas tran early_high max difference from=1.4n to=$&decided > /dev/null
    meas tran early_low min difference from=1.4n to=$&decided > /dev/null
    meas tran after find difference at=19.9n > /dev/null
    let base = before
    let rise = peak_high - base
    let fall = base - peak_low
    let kicks[run] = rise
    if fall > rise
      let kicks[run] = fall
    end
    let rise = early_high - base
    let fall = base - early_low
    let earlies[run] = rise
    if fall > rise
      let earlies[run] = fall
    end
    let residuals[run] = abs(after - base)
    let rise = 1000*kicks[run]
    let fall = 1000*earlies[run]
    echo "code $&code, polarity $&polarity: change $&rise mV, $&fall mV before the latch decides"
    destroy all
    let polarity = polarity + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------------

if fail > 0
  echo "cmp_kickback: $&fail strobes did not follow the input or the trim, no figure"
  quit
end
let worst = 1000*vecmax(kicks)
let early = 1000*vecmax(earlies)
let left  = 1000*vecmax(residuals)
echo "cmp_kickback: largest change before the latch decides $&early mV, left after the reset $&left mV"
echo "kickback_mv = $&worst"
quit
.endc

.end
