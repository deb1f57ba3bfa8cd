cmp_decision: comparator decision time 1 mV beyond the trip point at full trim
* ----------------------------------------------------------------------------
* cmp_decision.sp  Decision time at full trim
* ----------------------------------------------------------------------------
* At trim codes +15 and -15 the trip point is first found by bisection as in
* cmp_trim, then the input is set 1 mV above it, so outp rises from the low
* state it starts in. The decision time runs from clk at 50 % to outp, the
* flip-flop's D, at 50 %. decision_ns is the slower of the two codes.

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
* Inputs through the source resistance and the DAC capacitance
* ----------------------------------------------------------------------------
* The differential source floats on VCM and is altered between strobes. The
* DAC side is one cap_mim_m3_1 of about 0.9 pF with its bottom plate at VCM
* through a switch, plus estimated top- and bottom-plate parasitics.

Vinp       inp_source vcm dc 0
Vinn       inn_source vcm dc 0
Rinp       inp_source inp 1k
Rinn       inn_source inn 1k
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
* One strobe a run. clk is low (reset) until 1.5 ns, then high.

Vclk       clk_source 0 pwl(0 0 1.5n 0 1.6n {vdd})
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
save v(outp) v(outn) v(clk) v(vdd)

* Every vector is made before the first analysis, so that it lives in the
* constant plot and survives destroy.
let codes     = vector(2)*30 - 15
let times     = codes*0
let fail      = 0
let supply    = 0
let code      = 0
let sign      = 0
let level     = 0
let low       = 0
let high      = 0
let middle    = 0
let half      = 0
let step      = 0
let last      = 0
let out_p     = 0
let out_n     = 0
let trip      = 0
let k         = 0
let delay     = 0
let worst     = 0

op
let supply = v(vdd)
destroy all

while k < 2
  let code = codes[k]
  let sign = 0
  if code < 0
    let sign = 1
  end
  let level = sign*supply
  alter vtrim4 dc = level
  alter vtrim3 dc = supply
  alter vtrim2 dc = supply
  alter vtrim1 dc = supply
  alter vtrim0 dc = supply

* ----------------------------------------------------------------------------
* Trip point by bisection
* ----------------------------------------------------------------------------

  let low  = -0.08
  let high = 0.08
  let step = 0
  while step < 11
    let middle = (low + high)/2
    let half = middle/2
    alter vinp dc = half
    let half = -middle/2
    alter vinn dc = half
    tran 50p 9n 0 50p
    let last  = length(v(outp)) - 1
    let out_p = v(outp)[last]
    let out_n = v(outn)[last]
    if abs(out_p - out_n) < 0.8*supply
      let fail = fail + 1
    end
    if out_p > out_n
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
    destroy all
  end
  if low < -0.0799 | high > 0.0799
    let fail = fail + 1
  end
  let trip = (low + high)/2

* ----------------------------------------------------------------------------
* Timed strobe 1 mV above the trip point
* ----------------------------------------------------------------------------
* A failed measure leaves its vector undefined, so the run stops with an
* error rather than reuse an old value.

  let half = (trip + 1m)/2
  alter vinp dc = half
  let half = -(trip + 1m)/2
  alter vinn dc = half
  tran 10p 9n 0 10p
  meas tran clock_edge when v(clk)=supply/2 rise=1 > /dev/null
  meas tran output_edge when v(outp)=supply/2 rise=1 > /dev/null
  let last  = length(v(outp)) - 1
  let out_p = v(outp)[last]
  if out_p < 0.9*supply | v(outp)[0] > 0.1*supply
    let fail = fail + 1
  end
  let delay = 1e9*(output_edge - clock_edge)
  if delay < 0
    let fail = fail + 1
  end
  let times[k] = delay
  let trip = 1000*trip
  echo "code $&code: trip point $&trip mV, decision $&delay ns"
  destroy all
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------------

if fail > 0
  echo "cmp_decision: $&fail strobes unresolved or out of range, no figure"
  quit
end
let worst = times[0]
if times[1] > worst
  let worst = times[1]
end
echo "decision_ns = $&worst"
.endc

.end
