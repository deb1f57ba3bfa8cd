cmp_offset: comparator trip point at trim code 0
* ----------------------------------------------------------------------------
* cmp_offset.sp  Trip point of the untrimmed comparator
* ----------------------------------------------------------------------------
* The trip point at code 0 is found by bisection over +-80 mV in eleven
* single strobes, which leaves it within 0.04 mV. Without mismatch it is the
* systematic offset of the drawn comparator, which comes from any difference
* in wiring between the two sides. offset_mv is its magnitude.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/trim_bank.sp
.include ../circuits/comparator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.6

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* The differential source floats on VCM and is altered between strobes. Each
* input sees the source resistance and about 0.9 pF of DAC capacitance.

Vdd        vdd        0 {vdd}
Vcm        vcm_source 0 {vcm}
Rcm        vcm_source vcm 50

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
* Clock, trim code and loads
* ----------------------------------------------------------------------------
* One strobe a run. clk is low (reset) until 1.5 ns, then high. Every trim
* bit is low, which selects the bank on integ_p with no unit set.

Vclk       clk_source 0 pwl(0 0 1.5n 0 1.6n {vdd})
Xclk_buf   clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

Rtrim4     trim4 0 1k
Rtrim3     trim3 0 1k
Rtrim2     trim2 0 1k
Rtrim1     trim1 0 1k
Rtrim0     trim0 0 1k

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
option klu reltol=1e-4
save v(outp) v(outn) v(vdd)

let fail   = 0
let supply = 0
let low    = -0.08
let high   = 0.08
let middle = 0
let half   = 0
let step   = 0
let last   = 0
let out_p  = 0
let out_n  = 0
let trip   = 0
let offset = 0

op
let supply = v(vdd)
destroy all

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------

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

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if low < -0.0799 | high > 0.0799
  let fail = fail + 1
end
if fail > 0
  echo "cmp_offset: $&fail strobes unresolved or trip point out of range, no figures"
  quit
end
let trip = 500*(low + high)
let offset = abs(trip)
echo "trip_mv = $&trip"
echo "offset_mv = $&offset"
quit
.endc

.end
