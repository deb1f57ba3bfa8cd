cmp_search: production trim search at 27 C and 1.8 V, trip points at the corner
* ----------------------------------------------------------------------------
* search.sp  Trim search through d_cosim and trip point bisection
* ----------------------------------------------------------------------------
* run.sh fills the @NAME@ fields and writes two circuits from this template.
* The search circuit keeps the lines between *@search and *@end, and the
* measurement circuit those between *@measure and *@end. Every device that
* carries mismatch is common to both and comes in the same order, so the
* measurement circuit, loaded with the same seed in the same ngspice session,
* draws the same mismatch. A second circuit is needed because the Icarus
* run inside d_cosim cannot be restarted, so any later analysis of the
* search circuit hangs.
*
* The search runs the tester's task in cmp_search (search.sv) on the
* comparator strobed at 50 MHz, at 27 C and 1.8 V. The measurement circuit
* then finds, at the corner's own supply and temperature and without noise,
* the trip point with the code found and with code 0 by bisection over
* +-80 mV in eleven single strobes (within 0.04 mV), as cmp_trim does.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/comparator.sp
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.6

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

Vdd        vdd        0 {supply}
Vcm        vcm_source 0 {vcm}
Rcm        vcm_source vcm 50

* ----------------------------------------------------------------------------
* Inputs through the source resistance and the DAC capacitance
* ----------------------------------------------------------------------------
* As in cmp_trim, with the noise source Vnoise under the P side. Vinject
* is the offset that offset_injection places in series with the N input,
* 0 V in cmp_search. It is a source of its own because the trip point
* bisection alters Vinp and Vinn.

Vinp       inp_source noise    dc 0
Vinn       inn_source injected dc 0
Vinject    injected   vcm      dc @INJECTED@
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
* Strobe and trim drivers
* ----------------------------------------------------------------------------
* The comparator integrates while clk is high, from 10 ns on every 20 ns.

Vclk       clk_source 0 pulse(0 {supply} 10n 100p 100p 9.9n 20n)
Rclk       clk_source clk_drive 50
Xclk_buf   clk_drive 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

Xtrim4_buf trim4_drive 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrim3_buf trim3_drive 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrim2_buf trim2_drive 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrim1_buf trim1_drive 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrim0_buf trim0_drive 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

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

*@measure
* ----------------------------------------------------------------------------
* Measurement circuit: corner supply, no noise, trim code from sources
* ----------------------------------------------------------------------------

.param supply={vdd}

Vnoise     noise       vcm dc 0
Vtrim4     trim4_drive 0   dc 0
Vtrim3     trim3_drive 0   dc 0
Vtrim2     trim2_drive 0   dc 0
Vtrim1     trim1_drive 0   dc 0
Vtrim0     trim0_drive 0   dc 0
*@end

*@search
* ----------------------------------------------------------------------------
* Search circuit: 1.8 V, input noise, trim code from the tester
* ----------------------------------------------------------------------------
* noise_rms is the comparator's input noise from the .noise estimate of
* cmp_noise at the typical corner (0.201 mV rms at the comparator's pins,
* schematic). One Gaussian value is held for each 20 ns strobe period, so
* every decision sees an independent sample. It changes 1 ns after the
* strobe falls and settles through the source network (1 ns time constant)
* before the next strobe.
*
* The tester starts the search with the rising edge of start at 5 ns and
* holds the code it found on trim4..trim0. Its done output rises after
* 160 decisions, none of them between the bridge's thresholds.
*
* No edge of the noise, start or clock sources may coincide with another:
* two breakpoints together stop the transient with a timestep too small.

.param supply=1.8
.param noise_rms=0.201m

Vnoise     noise vcm dc 0 trrandom(2 20n 1n {noise_rms} 0)

Vstart     start_level 0 pulse(0 {supply} 5n 100p 100p 100n 3.24u)

Asense     [start_level clk outp] [start strobe decision] sense
Atester    [start strobe decision] [code4 code3 code2 code1 code0 done] tester
Adrive     [code4 code3 code2 code1 code0 done]
+          [trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive done_level] drive

.model sense  adc_bridge in_low={0.3*supply} in_high={0.7*supply} rise_delay=10p fall_delay=10p
.model tester d_cosim simulation="ivlng" sim_args=["search.vvp"]
.model drive  dac_bridge out_low=0 out_high={supply} t_rise=100p t_fall=100p

.control
set num_threads=1

* Every vector is made before the first analysis, so that it lives in the
* constant plot and survives destroy and the change of circuit.
let supply    = 0
let last      = 0
let fail      = 0
let level     = 0
let bits      = vector(5)
let pin       = 0
let k         = 0
let sign      = 0
let magnitude = 0
let found     = 0
let codes     = vector(2)
let trips     = vector(2)
let code      = 0
let bit3      = 0
let bit2      = 0
let bit1      = 0
let bit0      = 0
let low       = 0
let high      = 0
let middle    = 0
let half      = 0
let out_p     = 0
let out_n     = 0
let step      = 0
let trimmed   = 0
let untrimmed = 0

* ----------------------------------------------------------------------------
* Search at 27 C and 1.8 V
* ----------------------------------------------------------------------------
* 160 strobes from 10 ns, the last one falling at 3.2 us. With the default
* reltol a trip point moves by up to 0.4 mV with the timestep, as much as
* the noise, so both circuits run at reltol=1e-4. The trip points then
* agree within 0.15 mV from 25 ps to 100 ps of TMAX, and the search's counts
* are the same at 100 ps and 200 ps.

option klu
option reltol=1e-4
option temp=27
save v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done_level)
tran 200p 3.21u 0 200p

let last   = length(v(vdd)) - 1
let supply = v(vdd)[last]
if v(done_level)[last] < 0.9*supply
  echo "cmp_search: the search did not finish 160 resolved decisions"
  let fail = fail + 1
end
let bits[4] = v(trim4)[last]
let bits[3] = v(trim3)[last]
let bits[2] = v(trim2)[last]
let bits[1] = v(trim1)[last]
let bits[0] = v(trim0)[last]
let k = 0
while k < 5
  let pin = bits[k]
  if pin > 0.1*supply & pin < 0.9*supply
    echo "cmp_search: trim pin $&k sits between the rails"
    let fail = fail + 1
  end
  let bits[k] = 0
  if pin > supply/2
    let bits[k] = 1
  end
  let k = k + 1
end
let sign      = bits[4]
let magnitude = 8*bits[3] + 4*bits[2] + 2*bits[1] + bits[0]
let found     = magnitude - 2*sign*magnitude
destroy all

if fail > 0
  echo "cmp_search: search failed, no figures"
  quit 1
end

* ----------------------------------------------------------------------------
* Trip points at the corner, code found and code 0
* ----------------------------------------------------------------------------

source measure.cir
set num_threads=1
option klu
option reltol=1e-4
option temp=@TEMP@
save v(outp) v(outn) v(vdd)

op
let supply = v(vdd)
destroy all

let codes[0] = found
let codes[1] = 0
let k = 0
while k < 2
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
  while step < 11
    let middle = (low + high)/2
    let half = middle/2
    alter vinp dc = half
    let half = -middle/2
    alter vinn dc = half
    tran 50p 19.5n 0 50p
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
  echo "cmp_search: $&fail strobes unresolved or trip points out of range, no figures"
  quit 1
end

let trimmed   = 1000*abs(trips[0])
let untrimmed = 1000*abs(trips[1])
echo "trimmed_offset_mv = $&trimmed"
echo "untrimmed_offset_mv = $&untrimmed"
echo "trim_code = $&found"
.endc
*@end

.end
