Design description
==================

lerhold is a fully differential flip-around track-and-hold for the shared 10-bit, 10 MS/s readout
ADC of a CMOS image sensor, built from the 1.8 V devices of SKY130. Each input is sampled on
Cs = 16 MIM units through a bootstrapped switch. In hold the same capacitor is flipped around a
folded-cascode OTA, so the gain is one and the feedback factor is high. All figures in this
document are schematic simulations, made with ``signoff sim signoff/lerhold.toml BENCH --corner C``
unless another run is named.

Operation
---------

CLK high is track (P1) and CLK low is hold (P2). In track the bootstrapped switches connect INP and
INN to the input plates SP and SN, the early switches (P1E) hold the summing nodes XP and XN at
VCMI, the outputs are shorted together and the CMFB refresh capacitors share charge with the sense
capacitors. At the falling CLK edge P1E opens first, which fixes the charge on the islands XP and
XN, and P1 opens after it. After the non-overlap, P2 closes the flip switches from SP to OUTP and
from SN to OUTN. The OTA then holds the islands at virtual ground and OUTP − OUTN equals the
sampled INP − INN. XP drives the inverting input of the OTA, so each loop is negative.

In test mode (TE high) the input switches stay open and SP and SN are tied to VCMO in track. With
TSEL high the free plates of the two 200 fF test capacitors swap between REFP and REFN at the start
of hold, and the differential output steps by +2(Ct/Cs)(REFP − REFN) = +0.20 V. The clock generator
takes TE and TSEL through a two-latch flip-flop that changes only when the hold phases have opened,
so a tester edge never cuts a phase short or lands inside a hold.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - cell
     - ports
     - contents
   * - lerhold_boot
     - VDD VSS CK CKB IN OUT
     - bootstrapped NMOS switch with its body on the bootstrap capacitor's bottom plate
   * - lerhold_ota
     - VDD VSS INP INN OUTP OUTN VBP VBPC VBNC VCMFB
     - folded cascode with a pfet_01v8_lvt pair
   * - lerhold_cmfb
     - VDD VSS OUTP OUTN VCMO VBN VCMFB P1 P1B P2 P2B
     - switched-capacitor CMFB, Cc = Cr = one MIM unit per side
   * - lerhold_bias
     - VDD VSS VBP VBPC VBNC VBN VCMO VCMI
     - constant-gm reference of 20 µA with start-up, cascode bias, VCMO and VCMI dividers
   * - lerhold_clkgen
     - VDD VSS CLK TE TSEL P1E P1EB P1 P1B P1S P1SB P1T P1TB P2 P2B P2T P2TB
     - static CMOS non-overlap generator with the early phase and the TE/TSEL flip-flops
   * - lerhold_testnet
     - VDD VSS XP XN SP SN REFP REFN VCMO P1T P1TB P2T P2TB
     - Ct+ and Ct− of two MIM units each, reference and common-mode switches
   * - lerhold_core
     - VDD VSS SP SN XP XN OUTP OUTN VBP VBPC VBNC VBN VCMO VCMI P1E P1EB P1 P1B P2 P2B
     - OTA, CMFB, Cs+ and Cs−, P1E, flip and reset switches, estimated wire loads cw_*
   * - lerhold
     - VDD VSS INP INN OUTP OUTN CLK TE TSEL REFP REFN
     - top level

Noise-aware sizing
------------------

Each half period of 50 ns must hold (n + 1) ln 2 = 7.6 time constants for n = 10. The
specification's own bounds follow from that. The tracking switch needs
R_sw ≤ 1/(1.386 (n + 1) C f_clk) = 4.1 kΩ with C = 1.6 pF, and the hold loop needs
GB ≥ 0.22 (n + 1) f_clk / β = 29.5 MHz. Both are far from binding. The design is set instead by
settling to 0.78 mV in 45 ns after slewing and by the noise of the hold phase.

The flip switch is a resistor R inside the hold loop. With θ = R·Cs·β·ω_u the settling time
constant of the hold phase is (1 + θ)/(β·ω_u), and the switch's own noise in hold falls as θ falls
(Gai, *Noise analysis for switched-capacitor circuitry*, chapter 4.3, Table 3). So the switch is
sized for a bound on θ and not for its kT/C alone. The bound used is θ ≤ 0.3 at ss_cold over the
whole output range, where the transmission gate is weakest.

At ss_cold (1.62 V, −40 °C) the noise bench (run with ``--at temp=-40``) gives Cs = 1.873 pF and
β = 0.755, and the loop bench gives the OTA's unity-gain frequency with its hold loads as
204.4 MHz (ω_u = 1.284·10⁹ rad/s). So

    R ≤ 0.3 / (1.873 pF · 0.755 · 1.284·10⁹ rad/s) = 165 Ω.

Above about 0.85 V the NMOS half barely conducts, so the PMOS half sets the width. The flip bench
sweeps the core's own switch over 0.41-1.21 V at ss_cold. With nfet_01v8_lvt 84/0.15 µm and
pfet_01v8_lvt 170/0.35 µm its resistance peaks at 148.1 Ω near 0.87 V, so θ peaks at 0.27. The
first cut had 72 µm and 150 µm, sized against an amplifier of 184 MHz. The final amplifier is
faster, and with it those sizes gave 168.9 Ω and θ = 0.32. The gate loads P2B with about 0.9 pF,
which the clock driver carries.

The bootstrapped input switch is bounded by the tracking error ω·Ron·C ≤ 0.01 at the input
frequency. Its body follows the input while it is on, so Ron is 82.4 Ω at ss_cold with a variation of
4.7 % over 0.48-1.28 V (boot bench), and ω·Ron·C = 2π · 4.77 MHz · 82.4 Ω · 1.7 pF = 0.0042. The
body sits in its own p-well, which the layout must place in a deep n-well tied to VDD.

At ff_cold the supply is 1.98 V, which equals the device voltage limit, so a switch whose devices
park at the rails has no margin for the few tens of millivolts by which clock edges overshoot. The
switch therefore runs its parked levels and its own clocks between two inner rails, HEAD and FOOT,
that a res_high_po divider (28 kΩ, 324 kΩ, 28 kΩ, about 5 µA) places 0.14 V inside VDD and VSS at
1.98 V. HEAD recharges the bootstrap capacitor and is held by three MIM units and a PMOS clamp, FOOT
by two units and a low-Vt clamp. Only the large gate-discharge currents go to VSS. The worst device
voltage at ff_cold is then 1.963 V (stress bench).

The OTA is sized for its unity-gain frequency, its output swing at ss_hot and its noise factor
NF = γ(1 + gm_sink/gm_in + gm_top/gm_in). Each input device (pfet_01v8_lvt, 240/0.5 µm) carries
245 µA at gm/ID = 11, which gives f_u of about 200 MHz into the hold load. At ss_hot each output
stack has 1.62 − 1.21 = 0.41 V. The sinks (180/1 µm, 2 µA/µm) need 0.147 V and the NMOS cascodes
0.112 V, and the top sources (129 µA, below the pair current) need 0.132 V with 0.113 V for the PMOS
cascodes, so both stacks fit with about 0.15 V to spare. The gain is then about 61 dB at mid-swing
and 52.5 dB at ±0.4 V per side at ss_hot (ota bench). A DC sweep of the open-loop transfer puts the
static third harmonic of the hold loop at −81 dB at ss_hot and below −88 dB at the other corners, so
gain-boosted cascodes are not used. The first cut had them, and their slow doublet spoiled settling
at the slow corners.

The noise factor read at 10 MHz is 7.2-8.3 over the corners (ota bench), far above the planned 2.5,
because the sinks carry the pair's current plus the cascode branch. The noise row is still met
(Noise, below).

Noise
-----

The noise bench adds the sampled kT/C of the track island, 2kT/(β·Cs) with β and Cs taken from an
AC run in track, to the hold-phase .noise of the core integrated from 1 kHz to 10 GHz. ngspice has no
periodic noise analysis, so the figure is an estimate. At 125 °C (noise bench in the ``.ci/run`` of commit ea7f8f9, each corner at 125 °C):

.. list-table::
   :header-rows: 1

   * - corner
     - total (µV)
   * - tt
     - 211.5
   * - ss_hot and ss_cold
     - 203.7
   * - ff_cold
     - 224.1

The total meets the 250 µV row and misses the 180 µV stretch row. The hold part is mostly the OTA.
β is 0.68-0.76, lower than the planned 0.82, because the input pair adds about 0.38 pF per island,
which raises the track term too.

Settling
--------

The step bench stretches the measured hold to 250 ns and takes the error as
|OUT(t0 + 45 ns) − OUT(t0 + 200 ns)|, with t0 the falling CLK edge. From CLK to P2 takes 1.8 ns at
tt and 2.6 ns at ss_hot (clkgen bench, whole circuit as the load). Slewing 0.4 V per side at the
slowest 59 V/µs takes about 7 ns, and the loop crosses over at 79-144 MHz, so the time constant is
below 2 ns and more than 15 of them remain of the 45 ns. The error is 0.004 mV at tt and at most
0.028 mV (ss_hot) in the ``.ci/run`` of commit ea7f8f9.

Bias and start-up
-----------------

The reference is a constant-gm cell (K = 4) on a 3849 Ω res_high_po resistor between the nodes
rtop and rbot. It runs at 20 µA at tt, 25.6 µA at ss_hot, 13.2 µA at ss_cold and 16.8 µA at ff_cold
(startup bench, read as the voltage over the nominal resistor). A start-up leg injects current until
the reference runs and then leaks below 1 µA. The constant-gm current doubles from −40 °C to 125 °C,
which would cost the OTA its headroom at ss_hot, so the OTA's own current is derived separately. Two
weak-inversion low-Vt Vgs drops, less a third, across a 21.9 kΩ resistor give a current that falls
with temperature about as fast as the core current feeding them rises, and VBP is the diode of that
current. The OTA draws 0.78, 0.75 and 0.69 mA at −40, 27 and 125 °C at tt. The cascode gates come
from replica stacks at the cascodes' own current densities over long triode devices. VCMO and VCMI
come from one 106 kΩ divider decoupled by four MIM units each.

The startup bench takes the running current from an operating point at the full supply, then ramps
VDD (with REFP and REFN) from 0 V in 1 µs with CLK running and in 100 µs with CLK held low until
t_90, and reports max(0, t_half − t_90).

Clock generator
---------------

Each side of the cross-coupled NAND pair waits until every phase of the other family, complements
included, has opened, so the non-overlap holds whatever the load. Five inverters at L = 0.25 µm
on each side set the P1E lead and the non-overlap. P1E falls on the buffered CLK edge directly and
leads P1 by two gate delays plus the chain. The cell is typed out by cells/lerhold_clkgen.py.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - bench
     - circuit and measurement
     - figures
   * - sine
     - whole circuit, 4 µs of sampling, then 128 samples of 4.765625 MHz at full scale read 1 ns
       before each rising CLK edge, coherent FFT with no window (lerhold.spectrum); output common
       mode against VCMO at the same instants
     - sfdr_db, power_mw, cm_err_mv
   * - step
     - whole circuit, −0.8 V then +0.8 V differential, hold stretched to 250 ns (lerhold.measure)
     - settle_err_mv
   * - testmode
     - whole circuit, 4 µs of sampling, TE high mid-hold with TSEL low for three cycles, then TSEL
       high mid-hold for three (lerhold.measure)
     - ratio_err_pct
   * - startup
     - whole circuit, running current from an operating point, then fast and slow supply ramps
       (lerhold.measure)
     - t_start_us twice
   * - noise
     - core, test network and bias in hold with static phases and servoed 100 GΩ DC paths
     - vn_in_uv
   * - loop
     - the same, with the differential loop broken at Cs and the common-mode loop at VCMFB
     - pm_dm_deg, pm_cm_deg
   * - clkgen
     - whole circuit as the load, TE and TSEL toggled mid-track and mid-hold
     - p1e_lead_ps, gap_ps
   * - stress
     - whole circuit at ff_cold, a steady 1.35 V input, then full-scale samples of alternating sign
       (lerhold.stress)
     - vmax_v twice
   * - flip
     - core in hold with the outputs forced over 0.41-1.21 V, small-signal current through the flip
       switch at 1 kHz
     - flip_rmax_ohm (no row)
   * - boot, ota, bias, testnet
     - block checks with no rows
     - Ron, OTA gain, f_u, NF, slew, bias currents

The noise and loop benches hold XP and XN at VCMI through their servoed DC paths. In the clocked
circuit the islands sit at VCMI + β(VCMO − vcm_in) in hold, which is 0.07 V lower at the slow
corners, where VCMO is 0.81 V. The benches do not model that shift.

The loop bench cannot break the loops at the outputs, because every path of both loops runs inside
the core. The differential loop is broken in series with Cs, which is linear and two-terminal, so
the series voltage is replaced by currents taken from SP and put into XP through a kit capacitor
unit scaled by 16. The common-mode loop is broken at the VCMFB terminal of the CMFB with a replica
CMFB held at the same operating point. On one netlist both probes agreed with a real break
(83.80° at 104.88 MHz and 93.04° at 33.33 MHz).

The OTA, CMFB and bias netlists were first typed out by a sizing script that is not part of the
project and have since been edited by hand. lerhold_clkgen.spice is typed out by
cells/lerhold_clkgen.py, and only the script is edited.

Run times
---------

The whole of ``.ci/run`` on commit ea7f8f9, in a clean clone with an empty HOME on this 8-core
machine, took 13 min 32 s of wall time and 92 min 2 s of CPU time, of which the sign-off spec check
took 799 s. The longest single run is the startup bench, whose two supply ramps make 24.9 µs of
clocked whole-circuit transient plus the 90 µs ramp with the clock held. Its CPU time at ff_cold,
measured alone with ``time signoff sim signoff/lerhold.toml startup --corner ff_cold -j 1``, is
5 min 37 s of user time, about 1 s of it the sign-off command's own. In the CI run each sine bench
run took about 4 minutes of wall time.

