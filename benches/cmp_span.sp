cmp_span: comparator trim span at codes +15 and -15
* ----------------------------------------------------------------------------
* cmp_span.sp  Trim span of the drawn comparator
* ----------------------------------------------------------------------------
* The trip points of codes 0, +15 and -15 are found as in cmp_trim, by
* bisection over +-80 mV in thirteen single strobes. span_p_mv is the shift
* from code 0 to +15 and span_m_mv that from code 0 to -15 with its sign
* turned, so span_mv, the smaller, goes negative if the sign decode is
* swapped.
*
* Each strobe is given 20 ns. The drawn comparator is slow to decide at the
* slow corner, and the last strobes of a bisection have almost no overdrive,
* so a shorter window leaves them unresolved there.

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
option klu
option reltol=1e-4
save v(outp) v(outn) v(vdd)

let codes     = vector(3)*15 - 15
let trips     = codes*0
let fail      = 0
let supply    = 0
let code      = 0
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
let up        = 0
let down      = 0
let span      = 0

op
let supply = v(vdd)
destroy all

* ----------------------------------------------------------------------------
* Bisection of codes -15, 0 and +15
* ----------------------------------------------------------------------------

while k < 3
  let code = codes[k]
  let level = 0
  if code < 0
    let level = supply
  end
  alter vtrim4 dc = level
  let level = 0
  if code <> 0
    let level = supply
  end
  alter vtrim3 dc = level
  alter vtrim2 dc = level
  alter vtrim1 dc = level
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
    tran 50p 20n 0 50p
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
  echo "cmp_span: $&fail strobes unresolved or trip points out of range, no figures"
  quit
end

let up   = 1000*(trips[2] - trips[1])
let down = 1000*(trips[1] - trips[0])
let span = up
if down < span
  let span = down
end
echo "span_p_mv = $&up"
echo "span_m_mv = $&down"
echo "span_mv = $&span"
quit
.endc

.end
