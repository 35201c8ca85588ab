lerhold sine: 128 coherent samples of a full-scale 4.765625 MHz input

.include cells/lerhold_core.spice
.include cells/lerhold.spice

.param tclk=100n trise={tedge/0.8}
.param fin={61/128/tclk} ain=0.4

* supply and references
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp refp_source 0 {refp}
rrefp refp_source refp {rref}
vrefn refn_source 0 {refn}
rrefn refn_source refn {rref}

* clock: falling edges at k*tclk start hold, rising edges at (k+1/2)*tclk start track
vclk clk_source 0 pulse(0 {vdd} {tclk/2-trise/2} {trise} {trise} {tclk/2-trise} {tclk})
rclk clk_source clk {rdig}
vte te_source 0 0
rte te_source te {rdig}
vtsel tsel_source 0 0
rtsel tsel_source tsel {rdig}
* range select, the 10-bit range unless a row sets r12 = 1
.param r12=0
vr12 r12_source 0 {r12*vdd}
rr12 r12_source r12 {rdig}

* input
vinp inp_source 0 sin({vcm_in} {ain} {fin})
rinp inp_source inp {rsrc}
vinn inn_source 0 sin({vcm_in} {-ain} {fin})
rinn inn_source inn {rsrc}

x1 vdd vss inp inn outp outn clk te tsel r12 refp refn lerhold
cadcp outp 0 {cadc}
cadcn outn 0 {cadc}

.control
let tclk = 100n
let first = 41
let count = 128
let tstop = (first + count - 0.5) * tclk
save v(outp) v(outn) v(x1.vcmo) v(vdd) i(vsupply)
* steps of up to 2 ns, 105 a period of the input: against steps of at most 1 ns, SFDR moved by at
* most 0.11 dB and the output common mode by 0.02 mV at tt and ss_hot in both ranges, with 13 % fewer
* time points
tran 1n $&tstop 0 2n
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn))/2 - v(x1.vcmo)

* OUT read 1 ns before each rising edge, at the end of hold
echo "# differential output at the end of each hold, V" > samples.txt
let cm_worst = 0
let k = first
while k lt first + count
  let at = (k + 0.5) * tclk - 1n
  let vs = 1e30
  meas tran vs find outd at=$&at
  if vs gt 1e29
    echo "measure failed at $&at" >> samples.txt
  else
    echo "$&vs" >> samples.txt
  end
  * a failed measure leaves 1e30, which fails the row instead of keeping the last value
  let cm = 1e30
  meas tran cm find outc at=$&at
  if abs(cm) gt cm_worst
    let cm_worst = abs(cm)
  end
  let k = k + 1
end

* output common mode against vcmo at the same instants
let cm_err_mv = cm_worst * 1e3
echo "cm_err_mv = $&cm_err_mv"

let from = first * tclk
let to = (first + count) * tclk
let supply = -v(vdd) * i(vsupply)
let power = 1e30
meas tran power avg supply from=$&from to=$&to
if power lt 1e29
  let power_mw = power * 1e3
  echo "power_mw = $&power_mw"
end

wrdata trace.txt outd
.endc

.end
