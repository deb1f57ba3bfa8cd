cmp_trim: comparator trip point at every signed trim code
* ----------------------------------------------------------------------------
* cmp_trim.sp  Trip point shift of every trim code
* ----------------------------------------------------------------------------
* Each code's trip point is found by bisection over +-80 mV in thirteen single
* strobes, which leaves it within 0.01 mV. Code c >= 0 is trim4 = 0 with
* magnitude c, code c < 0 is trim4 = 1 with magnitude -c. The shift of a code
* is its trip point less that of code 0, so a positive code must give a
* positive shift. span_mv is the smaller of shift(+15) and -shift(-15), which
* goes negative, and fails, if the sign decode is swapped.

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
set unit = "_mv"
* The default reltol moved trip points by up to 3 mV with the time step.
option klu
option reltol=1e-4
save v(outp) v(outn) v(vdd)

* Every vector is made before the first analysis, so that it lives in the
* constant plot and survives destroy.
let codes     = vector(31) - 15
let trips     = codes*0
let fail      = 0
let supply    = 0
let code      = 0
let magnitude = 0
let bit3      = 0
let bit2      = 0
let bit1      = 0
let bit0      = 0
let sign      = 0
let level     = 0
let low       = 0
let high      = 0
let middle    = 0
let half      = 0
let last      = 0
let out_p     = 0
let out_n     = 0
let step      = 0
let k         = 0
let m         = 0
let up        = 0
let down      = 0
let trip0     = 0
let span      = 0
let shifts    = codes*0

op
let supply = v(vdd)
destroy all

* ----------------------------------------------------------------------------
* Bisection of every code
* ----------------------------------------------------------------------------

while k < 31
  let code = codes[k]
  let magnitude = abs(code)
  let bit3 = floor(magnitude/8)
  let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit0 = magnitude - 2*floor(magnitude/2)
  let sign = 0
  if code < 0
    let sign = 1
  end
  let level = sign*supply
  alter vtrim4 dc = level
  let level = bit3*supply
  alter vtrim3 dc = level
  let level = bit2*supply
  alter vtrim2 dc = level
  let level = bit1*supply
  alter vtrim1 dc = level
  let level = bit0*supply
  alter vtrim0 dc = level

  let low  = -0.08
  let high = 0.08
  let step = 0
  while step < 13
    let middle = (low + high)/2
    let half = middle/2
    alter vinp dc = half
    let half = -middle/2
    alter vinn dc = half
    tran 50p 9n 0 50p
    let last  = length(v(outp)) - 1
    let out_p = v(outp)[last]
    let out_n = v(outn)[last]

    * an unresolved strobe voids the run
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

  * a trip point at the edge of the range voids the run
  if low < -0.0799 | high > 0.0799
    let fail = fail + 1
  end
  let trips[k] = (low + high)/2
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if fail > 0
  echo "cmp_trim: $&fail strobes unresolved or trip points out of range, no figures"
  quit
end

let shifts = 1000*(trips - trips[15])
let trip0 = 1000*trips[15]
echo "trip0_mv = $&trip0"
let m = 1
while m < 16
  let up   = shifts[15 + m]
  let down = shifts[15 - m]
  if m < 10
    echo "shift_p0$&m$unit = $&up"
    echo "shift_m0$&m$unit = $&down"
  else
    echo "shift_p$&m$unit = $&up"
    echo "shift_m$&m$unit = $&down"
  end
  let m = m + 1
end
let span = shifts[30]
if -shifts[0] < span
  let span = -shifts[0]
end
echo "span_mv = $&span"
.endc

.end
