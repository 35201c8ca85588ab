Design description
==================

lerhold is a fully differential flip-around track-and-hold for the shared 10-bit, 10 MS/s readout
ADC of a CMOS image sensor, built from the 1.8 V devices of SKY130. Each input is sampled on
Cs = 16 MIM units through a bootstrapped switch. In hold the same capacitor is flipped around a
folded-cascode OTA, so the gain is one and the feedback factor is high. With R12 high a second
slice joins the first on each side for a 12-bit range at the same rate. The core (OTA, CMFB,
capacitor array and its switches) is drawn and every bench that holds it simulates its extraction.
The other blocks are schematics with junction areas. Each figure below names its run and its
source. A run named ``signoff sim ... --corner C`` was made with
``signoff sim signoff/lerhold.toml BENCH --corner C``.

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

R12 selects the range. With R12 low the circuit runs the 10-bit range described above, and the
second slice of each side (slice B) is parked. With R12 high slice B samples beside slice A, so Cs
doubles to 32 units while the gain stays one, and a second output load joins the first. R12 is
retimed like TE and takes effect at the start of the next track phase (12-bit range, below).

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
     - switched-capacitor CMFB, Cc = Cr = one MIM unit per side, with a stopped-clock detector
       and a continuous-time loop that holds the common mode while the clock is stopped low (in
       hold); with the clock stopped high nothing holds it
   * - lerhold_bias
     - VDD VSS VBP VBPC VBNC VBN VCMO VCMI R12L R12LB
     - constant-gm reference of 20 µA with start-up, cascode bias, VCMO and VCMI dividers, and
       a second OTA current leg switched in by R12L in the 12-bit range
   * - lerhold_clkgen
     - VDD VSS CLK TE TSEL R12 P1E P1EB P1 P1B P1S P1SB P1T P1TB P2 P2B P2T P2TB P1R P1RB P2R
       P2RB R12L R12LB
     - static CMOS non-overlap generator with the early phase and the TE, TSEL and R12 flip-flops
   * - lerhold_testnet
     - VDD VSS TP TN SP SN SPB SNB REFP REFN VCMO P1T P1TB P2T P2TB
     - reference switches of the test plates TP and TN, common-mode switches of SP, SN, SPB and
       SNB
   * - lerhold_core
     - VDD VSS SP SN SPB SNB TP TN XP XN OUTP OUTN VBP VBPC VBNC VBN VCMO VCMI P1E P1EB P1 P1B P2
       P2B P2R P2RB R12L R12LB
     - OTA, CMFB, Cs A± and Cs B± of 16 MIM units each and Ct± of two in one array, P1E, flip,
       reset, range and park switches, an output load of 14 MIM units and the 12-bit load of
       2 × 24 units
   * - lerhold
     - VDD VSS INP INN OUTP OUTN CLK TE TSEL R12 REFP REFN
     - top level, with two bootstrapped switches on each input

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
sweeps the core's own switch over VDD/2 ± 0.4 V at each corner, 0.41-1.21 V at ss_cold. With
nfet_01v8_lvt 84/0.15 µm and pfet_01v8_lvt 170/0.35 µm its resistance peaks at 148.1 Ω near 0.87 V,
so θ peaks at 0.27. The first cut had 72 µm and 150 µm, sized against an amplifier of 184 MHz. The
final amplifier is faster, and with it those sizes gave 168.9 Ω and θ = 0.32. The gate loads P2B
with about 0.9 pF, which the clock driver carries.

On the drawn core at ss_cold the noise bench (``--at temp=-40``) reads Cs = 1.829 pF and
β = 0.724, the loop bench 195.9 MHz, and the flip bench still 148.1 Ω, because capacitance-only
extraction leaves the switch's channel as it is. The metal of the longest path from a unit's
bottom plate to the switch is 6.9 Ω by hand from the drawn widths and lengths (Layout, below), so
R = 155.0 Ω and θ = 155.0 Ω · 1.829 pF · 0.724 · 2π · 195.9 MHz = 0.25.

The bootstrapped input switch is bounded by the tracking error ω·Ron·C ≤ 0.01 at the input
frequency. Its body follows the input while it is on, so Ron is 82.4 Ω at ss_cold with a variation of
4.7 % over 0.48-1.28 V (boot bench), and ω·Ron·C = 2π · 4.77 MHz · 82.4 Ω · 1.7 pF = 0.0042. The
body sits in its own p-well, which the layout must place in a deep n-well tied to VDD.

At ff_cold the supply is 1.98 V, which equals the device voltage limit, so a switch whose devices
park at the rails has no margin for the few tens of millivolts by which clock edges overshoot. The
switch therefore runs its parked levels and its own clocks between two inner rails, HEAD and FOOT,
that a res_high_po divider (28 kΩ, 324 kΩ, 28 kΩ, about 5 µA) places 0.14 V inside VDD and VSS at
1.98 V. HEAD recharges the bootstrap capacitor and is held by three MIM units and a PMOS clamp, FOOT
by two units and a low-Vt clamp. Only the large gate-discharge currents go to VSS. While the whole
circuit clocks from a settled operating point the worst device voltage is 1.969 V, at ff_cold at
−40 °C (stress row, extracted core, clean-clone CI of commit b39a14f). Power-up is not covered: a
1 µs supply ramp with CLK running takes the main device above 1.98 V at ff_cold in the first track
phases after the ramp, a case that fails (Restart of the common-mode loop, below).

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
periodic noise analysis, so the figure is an estimate. β is 0.65-0.71, lower than the planned 0.82,
because the input pair adds about 0.38 pF per island, which raises the track term too.

The hold part is mostly the OTA's, which goes as nf·kT/(β·C_hold) (Model, below). On the drawn
core without an output load the estimate at 125 °C read 207.0 µV at tt, 199.8 µV at ss_hot and
ss_cold, and 219.1 µV at ff_cold (``.ci/run`` of commit b933137). That meets the 250 µV row and
missed the 180 µV stretch target at every corner. The model put 182.1 µV of the 219.1 µV at ff_cold
on the OTA and 108.9 µV on the track, so the hold load was chosen as the lever, because settling
had a margin of 40 to 1 (0.019 mV against 0.78 mV at ss_hot).

The first attempt placed MIM units across the outputs in the bench decks of the extracted core,
on a copy of commit 20acb28 (``signoff sim ... noise --corner ff_cold``):

.. list-table::
   :header-rows: 1

   * - units across the outputs
     - 0
     - 8
     - 10
     - 11
     - 12
     - 13
     - 14
     - 16
   * - noise at ff_cold, 125 °C (µV)
     - 219.1
     - 188.6
     - 183.7
     - 181.5
     - 179.4
     - 177.5
     - 175.7
     - 172.4

Sixteen units gave 0.566 mV of settling error at ss_hot, and the error about doubles for every
two units, so 14 units were drawn into the core (Layout, below). A unit is 102 fF at tt, 117 fF at
ss and 89 fF at ff, so the load adds 2.5 to 3.3 pF to each side in the differential mode and
nothing in the common mode. On the drawn core the estimate at 125 °C is 160.3 µV at tt, 148.9 µV
at ss_hot and ss_cold, and 174.9 µV at ff_cold (commit 549ec3e with the load drawn), which meets
the stretch target at every corner.

Model
-----

lerhold.model describes the half circuit in hold as the flip-around stage of Gai, *Noise analysis
for switched-capacitor circuitry*, section 4.3, with C2 = Cs and C1 = Ct + Cp, the whole island
capacitance less Cs. ``python -m lerhold.model --corner ss --temp 125`` runs the model bench at the
corner of that process nearest the temperature (ss_hot here), through ``signoff sim``, and prints
the track noise, the hold noise, the total input-referred noise and the settling error at 45 ns.
``--corner all`` runs every corner and names the worst.

The model bench is a command bench of signoff/lerhold.toml. At each corner it runs the OTA, flip
and noise decks behind signoff's corner header and cell netlist, in its own folder, and takes
every parameter from them:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - parameter
     - deck
     - how
   * - Cs, island, β = Cs/island
     - noise
     - AC run in track, as for the noise estimate
   * - R5, the flip switch
     - flip
     - resistance at VCMO, the operating point of the noise estimate
   * - output load besides the feedback network
     - flip
     - capacitance on each output with the islands at AC ground, less Cs, plus cadc
   * - g_m, f_u, slew rate
     - ota
     - at the OTA bench's 1.6 pF load
   * - OTA input-referred density
     - ota
     - differential spectrum from 1 kHz to 10 GHz

The OTA is a transconductor, so in hold its unity-gain frequency is ω_u = g_m/C_hold with
C_hold = C_ext + Cs(1 − β), the load that the loop sees when it is broken at the OTA's input. The
OTA bench's f_u and slew rate are moved from its own load, g_m/(2π f_u), to C_hold. Without the output
load C_hold was 2.84-2.91 pF at 125 °C against the OTA bench's 1.6 pF plus about 0.25 pF of the
OTA's own, because the flip switch's channel and junctions, the CMFB's sense capacitor and the
wiring add about 1.1 pF on each output. The output load raises it to 5.4-6.3 pF. The OTA's noise enters as its input-referred density (the basis that DR23
asks for), not as a noise factor.

The terms, each differential:

- track: 2kT/(β·Cs), the charge sampled on the island and moved onto Cs;
- flip switch in the loop's band: 4kT·R5 ∫|f5|² df twice, with f5 and the denominator of eq. 4.24
  evaluated as they stand (R4·C1 ≠ R5·C2 here, so the closed form of eqs. 4.29 to 4.31 does not
  apply, DR11);
- OTA: ∫ S(f)·\|N(s)/D(s)\|² df from 1 kHz to 10 GHz, the band of the noise estimate, where N(s) is
  the input term of eq. 4.21 and D(s) the same denominator. Above ω_u the OTA bench's
  input-referred density rises only because its transconductance lags behind the folding node,
  and in hold the same noise reaches the output as the same current into the same load, so the
  density is held at its value at ω_u;
- flip switch above the loop's band: kT·Cs(1 − β)/(C_ext·C_hold) twice, the output node being a
  capacitor there.

R4 is taken as zero. Most of C1 (the pair's gates and the wiring) has no switch in series, and
the reference switches behind Ct reach the output through Ct/Cs = 1/8. The model also leaves out
the noise of the bias, the CMFB and the references, which the transistor estimate holds. Settling
is slewing at the hold's slew rate down to SR·τ, then the step response of N(s)/D(s) with its two
poles, from the moment the loop closes. θ = R5·Cs·β·ω_u is printed, with r_fopt = m·r_s +
(m + 1)/g_m of the settling-time optimisation paper for m = C1/Cs and r_s = R4.

Model against the transistor estimate at 125 °C, ``python -m lerhold.model --corner all --temp
125`` on the extracted core with the output load (working tree of commit 549ec3e with the load
drawn):

.. list-table::
   :header-rows: 1

   * - corner
     - track (µV)
     - hold (µV), of it the OTA
     - model total (µV)
     - noise bench (µV)
     - difference
     - ω_u in hold
     - θ
   * - tt
     - 99.2
     - 124.6, 123.6
     - 159.3
     - 160.3
     - 0.64 %
     - 53.3 MHz
     - 0.011
   * - ss_hot, ss_cold
     - 91.3
     - 116.3, 115.0
     - 147.8
     - 148.9
     - 0.75 %
     - 46.3 MHz
     - 0.022
   * - ff_cold
     - 108.9
     - 135.7, 134.7
     - 174.0
     - 174.9
     - 0.53 %
     - 63.0 MHz
     - 0.007

The model_noise row (at most 25 %) is met at every corner. Before the load was drawn the model read
201.0, 191.9 and 214.3 µV against 207.0, 199.8 and 219.1 µV (2.2 to 4.0 %). The track term is the
same formula on the same island measure in both, so the comparison tests the hold part, which the
model puts 1 % low with the load and 3 to 5 % low without it. The bias, CMFB and reference noise
that the model leaves out is part of that difference. The model's settling error at 45 ns is
0.17 mV at tt, 0.61 mV at ss_hot and 0.033 mV at ff_cold, against 0.023 mV (tt) and 0.322 mV
(ss_hot) on the step bench. The model starts the window when the loop closes, not at the CLK
edge 2.6 ns earlier, slews the whole step although charge sharing moves part of it at once, and
takes the OTA bench's slew current, measured with an ideal CMFB. It is about twice as pessimistic
at ss_hot, and no row reads it (DR27).

Before the output load was drawn, with fault F1 planted (Cs+ and Cs− of 8 units, tests/faults/f1_cs_eight_units.patch on a copy of
commit 1684156, ``make netlist`` rebuilt there), the model bench at tt and 125 °C reads Cs =
0.812 pF, β = 0.521 and a track term of 161.2 µV, and its total rises from 201.0 µV to 263.4 µV
while the noise bench inside it reads 266.6 µV against 207.0 µV (``signoff sim
signoff/lerhold.toml model --corner tt --at temp=125`` in both trees). The ratio bench catches
the fault, with Ct/Cs = 0.2504 and an error of 100.3 % against the row's 2 % (``signoff sim
signoff/lerhold.toml ratio --corner tt`` on the same copy).

Settling
--------

The step bench stretches the measured hold to 250 ns and takes the error as
\|OUT(t0 + 45 ns) − OUT(t0 + 200 ns)\|, with t0 the falling CLK edge. From CLK to P2 takes 1.8 ns at
tt and 2.6 ns at ss_hot (clkgen bench, whole circuit as the load). With the output load the OTA
sees 5.4 to 6.3 pF per side in hold, so its slew rate there is 17.7 V/µs at ss_hot and the
differential loop crosses over at 34 MHz (model bench and loop bench, 125 °C). On the step trace
at ss_hot, with the load in the bench deck, P2 closes 2.6 ns after CLK and charge sharing moves
the output about 70 mV at once. Slewing then lasts to about 16 ns, faster early on than the OTA
bench's slew rate because the slow SC CMFB lets one side draw about half of the tail current, and
about six time constants of 4.8 ns remain (hand fit to the trace). The error is 0.322 mV at ss_hot
and 0.023 mV at tt against the 0.78 mV row (step bench, commit 549ec3e with the load drawn).
Without the load it was 0.019 mV at ss_hot. The error grows about as the tenth power of the load,
so 14 units is the most that the core may carry (DR26).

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
t_90, and reports max(0, t_half − t_90). t_half is the first time the reference current reaches
half of the running current and stays there to the end of the window (t_90 + 12 µs). A current
that never gets there, or falls back below half, reads 20 µs. The bias bench applies the same
measure to the bias block alone, which is short enough for a planted fault to rerun at every
corner (row bias_startup).

With the start-up leg disconnected (fault F2), the reference stays off at tt, ss_cold and ff_cold
for both ramps and reads 20 µs. At ss_hot leakage starts it, 4.3 µs after t_90 on the fast ramp
and before t_90 on the slow one, which meets the row, so the fault is caught at the other three
corners (``signoff sim`` of the bias bench on a patched copy, schematic).

Restart of the common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switched-capacitor CMFB gives VCMFB no DC path. With the clock stopped in hold the outputs
drift to a rail, and once the clock starts the refresh capacitors take many cycles to bring the
common mode back. At ff, 1.98 V and 125 °C each track edge meanwhile kicked SP above VDD, which
failed the stress row, and the first holds after a clock start were invalid (DR29).

A small continuous-time loop therefore holds the output common mode while the clock is stopped
low (in hold).
On each side an NMOS pair (nfet_01v8_lvt, 2/2 µm) compares one output with VCMO, and a PMOS mirror
returns the current of the output devices to VCMFB, where the VCMO devices sink theirs, about
3 µS in all. With one pair a side a differential swing steers no common-mode current. Each tail
is a long NMOS on VBN of about 150 nA behind a switch on the node idle.

A stopped-clock detector drives idle. A PMOS on P1B charges one MIM unit (node ticks) to VDD in
every track phase, and two NMOS of 0.42/8 µm in series on VBN drain it in about a microsecond, so
idle, an inverter on ticks, rises only when no track phase has come for about that long. At the
operating point ticks is empty and idle high, so the loop also gives the operating point of the
whole-circuit benches a defined output common mode. A single sink of L = 20 µm and tails of
L = 12 µm left that operating point unsolved at ss_cold and ss_hot, and two sinks of L = 8 µm in
series with tails of L = 8 µm converge at every corner (failure list, Long devices with no
operating point).

While the clock runs the loop is off. The drive of a pair falls with the differential swing, so
a loop that was always on moved the common mode with the signal and cost SFDR, although it brought
the first valid hold after a clock start to the third or fourth (failure list, Outputs at a rail
after a clock stop). In the benches that hold the phases static in hold (noise, loop, ratio and
flip) P1B is high, so the loop is on in their hold runs.

With CLK stopped high (track) P1B stays low, so the PMOS keeps ticks at VDD, idle never rises and
the loop stays off. Nothing then holds VCMFB, which has no DC path, and after a long stop high the
first holds after the clock starts again can be invalid. No bench stops the clock high.

lerhold.stress judges the device voltages from the first edge of the switch's clock, not from
1 µs on, so the kicks of a restart count, and the stress row runs on the ff_cold corner at −40 °C
and at 125 °C. The stress bench clocks from an operating point at which the loop has already set
the output common mode, so it does not see the state that a power-up leaves. After a 1 µs supply
ramp with CLK running the output common mode starts near VDD, and since the loop is off while the
clock runs, only the switched-capacitor CMFB brings it down, over several cycles. The input
plates, flipped onto the outputs in hold, start the first track phases at that level and are
kicked above VDD before the input switches close, so at ff_cold the main device of those switches
exceeds 1.98 V. The stress row does not cover that case, and it fails.

The restart bench (Verification, below) stops the whole circuit in hold for 2 µs and counts the
holds until the output is valid once the clock starts. Rows clock_start at every corner and
clock_start_hot on the ff corner at 125 °C allow at most five, for a stop in hold only.

Clock generator
---------------

Each side of the cross-coupled NAND pair waits until every phase of the other family, complements
included, has opened, so the non-overlap holds whatever the load. Five inverters at L = 0.25 µm
on each side set the P1E lead and the non-overlap. P1E falls on the buffered CLK edge directly and
leads P1 by two gate delays plus the chain. The cell is typed out by cells/lerhold_clkgen.py.

12-bit range
------------

R12 high selects the 12-bit range at the same clock, input and load. Slice B then samples beside
slice A on each side, and its bank of 16 MIM units joins the summing node through the range switch,
so Cs doubles to 32 units, the gain stays Cs/Cs = 1 and β rises. Every row of the specification
runs with R12 low, in the 10-bit range. Slice B takes the outer rows of the capacitor array
(Layout, below).

.. list-table:: Slice B of the P side, which the N side mirrors
   :header-rows: 1
   :widths: 18 18 46 18

   * - part
     - between
     - devices
     - gate
   * - boot B
     - INP, SPB
     - lerhold_boot, the cell of slice A
     - P1R, P1RB
   * - bank B
     - SPB, XPB
     - 16 MIM units of 7 µm × 7 µm
     - none
   * - range switch
     - XPB, XP
     - nfet_01v8_lvt 12/0.15 µm
     - R12L
   * - island park
     - XPB, VCMI
     - nfet_01v8 1/0.15 µm
     - R12LB
   * - plate park
     - SPB, VCMO
     - nfet_01v8_lvt 1/0.15 µm and pfet_01v8_lvt 1/0.35 µm
     - R12LB, R12L
   * - flip B
     - SPB, OUTP
     - nfet_01v8_lvt 48/0.15 µm and pfet_01v8_lvt 100/0.35 µm
     - P2R, P2RB
   * - test track
     - SPB, VCMO
     - the transmission gate of SP in lerhold_testnet
     - P1T, P1TB

In the 12-bit range the range switch stays closed, so XPB is part of the island. P1E resets XP and
XPB together in track and fixes the charge of both banks when it opens, boot B samples while P1R is
high, and flip B closes with flip A while P2R is high. In hold the two flip switches are parallel
branches, each in series with its own bank, and the model takes them as one switch, R5 = Σn²R/(Σn)²
over the units n of each slice. In the 10-bit range boot B, flip B and the range switch are open,
XPB is parked at VCMI and SPB at VCMO, and slice B adds only the capacitance of its off switches and
its wiring. On each output that is 223 fF at tt against a budget of 150 fF, most of it the plates
and lines of the 12-bit load (flip bench output_load_pf, Layout below, DR35). Flip B is smaller than
flip A, whose halves are 84 and 170 µm wide, and its metal path is estimated under Flip path wiring,
below.

Slice B is switched at the summing node because the other places fail. A switch between SP and
the input plate of bank B would sit unbootstrapped in the sampling path, bank B left on SP in the
10-bit range would load each output with another 1.6 pF in hold and cost the 10-bit settling row,
and bank B on XP with its input plate parked would cut β.

The range switch is in series with bank B inside the hold loop, and while the OTA slews the
summing node moves over 0.41-0.76 V at ss_cold. A regular-Vt NMOS loses its overdrive near the top
of that range (DR36), so the switch is a low-Vt device sized for R·Cs_B ≤ 0.5 ns over the whole
range at ss_cold. That keeps the time constant of bank B small against that of the loop. No bench
prints the switch's resistance, and the bound is shown through row settling_12.

R12 passes through a two-latch flip-flop like TE and TSEL. The master follows R12 while a hold
phase is closed, and the slave takes its value once every hold phase has opened, before the track
phases start. The slave's buffered outputs are R12L and R12LB, which hold the range, park and load
switches, and R12R, which gates the phases of slice B. P1R is P1S gated by R12, so boot B stays
open in test mode as boot A does, and P2R is P2 gated by R12. The done gates of the non-overlap
pair wait for P1RB and P2RB as well, so slice B keeps the non-overlap of slice A. A change of R12
at any time therefore takes effect at the start of the next track phase. R12L and R12LB must be
within 10 % of their rails no later than 5 ns after the rising CLK edge (row range_level), which
leaves the islands and the output reset the rest of the track phase. P1E then resets both islands,
so the differential part of the first hold in the new range is clean, and the restart bench counts
the holds until the common mode has followed as well (row range_change).

A second output load and a step of the OTA current switch in with R12. Twenty-four MIM units run
from OUTP to LOADP and twenty-four from OUTN to LOADN, and in the 12-bit range a low-Vt transmission
gate on R12L and R12LB joins LOADP to LOADN. The joined centre sits at the output common mode, so
the load adds 24 units (2.1 to 2.8 pF over the corners) to each side in the differential mode and
nothing in the common mode. In the 10-bit range the gate is open and a small transmission gate
shorts each half to its own output, so the units hold no charge and add only their plates' and the
switches' parasitics. Flip B's own capacitance counts in the 12-bit load too.

The OTA's hold noise sets the 12-bit noise, and it falls only with more load, which the OTA must
then slew within the hold. lerhold_bias therefore adds a second leg of the temperature-flat kind
while R12L is high, 20 µA at tt, so the OTA runs at 1.95 times its 10-bit current, and both triode
references of the cascode gates widen with it. In the 10-bit range that leg's gate is held at VSS
and the 10-bit current is unchanged. More current raises the OTA's saturation voltages and costs
swing at ss_hot, where sfdr_12 is read, and less leaves the load unsettled, so load and current
were chosen together; the points tried are kept under Design failures. At 24 units the noise row
is still missed by 0.8 µV at ff_cold and 125 °C (125.8 µV, noise bench on the extracted core), and
it stands on the pending list.

The current step also moves VBN, the sinks' gate bias, by about 56 mV at tt. The refresh
capacitors of the CMFB pass such a change on by about half each cycle, and through the sense
capacitors' small share of the sinks' gate capacitance it left the output common mode 0.33 V off
in the first hold after a change, and 6 to 8 holds to come within 20 mV (restart bench at tt,
extracted core without the kick). A MIM capacitor of 0.81 unit from R12L to VCMFB now kicks the
sinks' gate by about the same step when the range changes, which leaves 1 to 2 holds at tt and
ff_cold on the schematic. The kick scales with VDD and the step of VBN with the process, so the
slow corners keep a larger residue (range_change row).

The test capacitors stay at two units a side, so in the 12-bit range the test step is
+2(Ct/Cs)(REFP − REFN) = +2 · (2/32) · 0.8 V = +0.10 V, a design ratio of 0.125, and Ct/Cs is
1/16. The testmode bench writes the level of R12 beside its figures, and lerhold.measure takes the
design ratio from it, 0.25 at 0 and 0.125 at VDD. A level more than 10 % of VDD from both fails.

The 12-bit rows rerun the benches with the parameter r12 = 1. Each bench then measures both slices:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - bench
     - at r12 = 1
   * - sine, step, testmode, stress, startup
     - R12 held high through rdig, so the whole circuit runs both slices as in use
   * - clkgen, restart
     - R12 starts high, turns low mid-track and comes back mid-hold
   * - noise
     - the track run drives SPB and SNB with SP and SN, and Cs is taken from the charge of all four
       plates
   * - loop
     - the probe source that breaks the loop in series with Cs A also breaks it in series with
       bank B on XPB and XNB, and the plates of both slices are averaged
   * - ratio
     - P2R, R12L and their complements set for the 12-bit range, Ct/Cs against 1/16
   * - flip
     - slice B's plates driven like SP and SN, flip_b_rmax_ohm and flip_b_rmid_ohm printed beside
       flip A's figures
   * - model
     - the ota, flip and noise decks at the corner with r12, Cs of both slices from the noise deck,
       and flip A and flip B as one switch weighted by their units
   * - testnet
     - SPB and SNB start from the test hold like SP and SN (at VCMO in the 10-bit range)
   * - ota, bias
     - R12L and R12LB, which switch the second OTA current leg

Layout
------

The core is drawn as one flat cell, lerhold_core, by layout/lerhold_core.tcl in batch Magic on the
PDK's device generators. ``make layout`` draws it into build/layout, and ``make core`` signs it off
with signoff/core.toml (DRC in Magic's full rules and the PDK's KLayout deck, LVS, capacitance
extraction, and the differential phase margin on the extracted netlist at the four corners). The
cell is 49490 µm².

.. image:: core.png
   :width: 450

The capacitor array with its switches (layout/array.tcl) sits above, the amplifier with the CMFB
(layout/amplifier.tcl) below, and a channel between them carries one metal3 track for each net
that both halves use: P1, P1B, P2, P2B, VCMO, VDD, OUTP, OUTN, VSS, XP and XN, with VSS between
the outputs and the summing nodes, and one track between the outputs that LOADP and LOADN share,
split at the centre line. Nets that only one half uses end on metal2 at the channel edge, where
their ports are labelled. R12L, which reaches the range kick capacitor in the amplifier, crosses
the channel on metal4 instead, clear of the summing-node tracks. P1EB, which no device of the core
uses, is a lone port pad.

The array holds 68 active units and four inner dummies inside a ring of dummy units, 120 units in
all:

::

   DDDDDDDDDDDDDDDDDDDD
   DnnnnnnnnDDppppppppD       P Cs A+   N Cs A-   p Cs B+   n Cs B-
   DNNNNNNNNTSPPPPPPPPD       S Ct+     T Ct-     D dummy
   DPPPPPPPPSTNNNNNNNND
   DppppppppDDnnnnnnnnD
   DDDDDDDDDDDDDDDDDDDD

Slice A and Ct keep the middle rows around one channel, and Ct sits at the centre. Each summing
node runs on one metal4 track in that channel, and the two tracks swap at the centre line. Slice B
takes the outer rows, each facing a channel of its own, with its halves crossed the same way, so
all six groups share one centroid. Every top-plate
contact is a small pad inside capm, so the fringe of a contact scales Ct and Cs alike. Dummy
units and dummy transistors have every terminal on VSS or VDD and are dropped by LVS. The flip,
P1E and reset switches sit below the array's plate buses, with the range, park and flip B
switches beside them. In the amplifier the input pair (24
fingers of 10 µm a side), the sinks and the top sources are interdigitated in ABBA units with a
dummy at each row end, and the P and N halves are mirrored about the centre line. The pair has its
own n-well tied to the tail.

The output load (layout/load.tcl), 14 MIM units between OUTP and OUTN, lowers the hold noise,
which is mostly the OTA's and falls as the OTA's load grows. It stands in two columns of seven
units beside the amplifier, below the ends of the channel, where the cell was empty, so the area
did not change. Alternate units swap their plates and the right column mirrors the left with the
outputs swapped, so each output carries seven top plates and seven bottom plates. Each output
track runs the whole channel and crosses the array stub of the far summing node once (0.19 fF), so
XP and XN see both outputs alike.

The 12-bit load stands outside the 14-unit load in four columns of six units on each side, LOADP
on the OUTP side and LOADN on the OUTN side. Each unit has its bottom plate on the output and its top
plate on its half. The lines of LOADP and LOADN run below the devices, each next to its own
output, because in the 10-bit range each half follows its output and a capacitance between the
halves would count twice on each output (failure list, Halves of the 12-bit load side by side).

Extracted wiring against the layout budgets, from ``make core`` (``signoff run signoff/core.toml``)
on commit acb2f6f, summed over the wiring capacitors of each net in
build/signoff/core/netlists/lerhold_core.spice:

.. list-table::
   :header-rows: 1

   * - net
     - extracted wiring
     - budget
     - largest parts
   * - XP, XN
     - 74.1 fF, 74.4 fF
     - 50 fF each, matched within 5 fF
     - VSS 20.3 fF, the pair's tail well 15.5 and 16.0 fF, fold node 8.1 and 7.5 fF, each other
       7.7 fF
   * - XPB, XNB
     - 56.9 fF, 56.0 fF
     - 60 fF each
     - VSS 22.5 and 22.6 fF, own input plate 12.4 and 10.7 fF
   * - OUTP, OUTN
     - 315.8 fF, 313.0 fF
     - 100 fF each
     - VSS 74.7 and 82.9 fF, own load half 43.3 and 42.8 fF, own input plate 36.3 and 36.2 fF
       (the flip switch's stripes), the other output 29.2 fF
   * - VCMFB
     - 117.1 fF
     - none
     - beside 3 pF of sink gates, so the CMFB's divider barely moves
   * - SP, SN to the flip switches
     - 6.9 Ω of metal at most, by hand
     - 10 Ω
     - plate strap on metal2 3.7 Ω, via2 to the plate 0.9 Ω, buses on metal3 1.0 Ω

The budgets for XP, XN, OUTP and OUTN are missed and stand on the pending list, and XPB and XNB are
within theirs. In the 10-bit range the summing nodes carry 1.642 pF, as at commit 54072ef before
slice B (flip bench island_load_pf at tt), within the budget of 15 fF for slice B's off switches,
because the redrawn array gave back what the range switch added. Slice B and the 12-bit load add
223 fF to each output against a budget of 150 fF (output_load_pf, 6.155 pF against 5.932 pF),
most of it the plates and lines of the 12-bit load, which follow the outputs. Both figures are from
``signoff sim signoff/lerhold.toml flip --corner tt --samples 0 -j 1`` on each extracted core. That budget stands on the pending
list as well. The rows that these budgets protect are run on the extracted core, and their figures
are in the datasheet.

The resistance estimate takes the worst unit, in the lower row at the far column, with metal1 and
metal2 at 0.125 Ω/sq, metal3 at 0.047 Ω/sq and 3.41 Ω a via2 cut: 4 cuts to the plate
(0.85 Ω), 29.7 squares of metal2 strap (3.71 Ω), 36 cuts onto the bus (0.10 Ω), 17.2 squares of
metal3 bus (0.81 Ω), the crossover at the centre (0.95 Ω), 4.6 squares of bus to the switch
(0.22 Ω) and 171 cuts into it (0.02 Ω), 6.7 Ω to the NMOS half and 6.9 Ω to the PMOS half. The
best unit sees about 3.2 Ω, and the 16 units of a side are in parallel.

Magic writes each finger as its own transistor, which made the whole-circuit benches five times
slower than on the schematic. The benches of signoff/lerhold.toml therefore simulate
build/layout/lerhold_core.sim.spice, which ``make netlist`` writes from Magic's extraction with
lerhold.netlist: the fingers of each device become one instance with nf fingers and summed
areas and perimeters, dummies are dropped, and every capacitor is kept. The configuration names it
as the core's ``extracted`` netlist, and each run's cells file marks it as extracted by the project.

Flip path wiring
~~~~~~~~~~~~~~~~

Capacitance-only extraction cannot see the metal of the flip path, so its resistance is an
estimate by hand from the drawn geometry of the core with slice B (commit b292884), with the sheet
and via resistances of the PDK's Magic technology file at its typical corner: 0.125 Ω/sq for
metal1 and metal2, 0.047 Ω/sq for metal3 and metal4, 4.5 Ω a via1 cut and 3.41 Ω a via2 or via3
cut. Cut counts are read from the layout. The budget is 10 Ω for the whole path, on both sides of
the switch.

On the plate side every unit reaches its plate bus on a strap of its own, so the units of a side
are parallel branches of equal capacitance. A length that a group of branches shares adds its
resistance times the square of the group's share of Cs, and the branches of a group add their
mean divided by the group's units. A branch of slice A is 7.2 Ω from a unit of the lower row and
10.2 Ω from one of the upper row, of which 1.7 Ω are its 2 via2 cuts to the plate and the rest its
strap, 1.2 µm wide and 0.5 µm under plates of other nets. The upper row's units reach the switch
along bus A and through the crossover at the centre. On the output side the switch's output fingers come down to a 2 µm
metal3 output line, a 2 µm metal4 stub with 16 via3 cuts at each end takes the line from below the
NMOS half to the output track, the track is 2 µm wide up to the amplifier's stub, and that stub
lands on a pad on the amplifier's output riser with 28 cuts. The riser joins the pad to the
cascodes, which drive it as a current source. Slice B's units reach their switch through buses
below and above the array and a metal4 run down the side of the array.

.. list-table:: Flip path of the P side, which the N side mirrors
   :header-rows: 1

   * - part
     - flip switch A
     - flip switch B, 12-bit range
   * - fingers into the switch on the plate side, with slice B's bar and side run
     - 0.25 Ω
     - 1.21 Ω
   * - units, straps and plate buses, as parallel branches
     - 0.95 Ω
     - 1.61 Ω
   * - output fingers and output line
     - 0.53 Ω
     - 1.77 Ω
   * - stubs, output track and via arrays up to the riser's pad
     - 2.69 Ω
     - 2.69 Ω
   * - whole path
     - 4.4 Ω
     - 7.3 Ω

The figures are those of the NMOS half, and the PMOS half's are lower. A single unit of slice A
sees 7.5 Ω to 12.5 Ω on the plate side. At ss_cold the flip bench reads 148.1 Ω for switch A, and
on the drawn core with slice B the noise bench (``--at temp=-40``) reads Cs = 1.829 pF and
β = 0.720 and the loop bench an OTA unity-gain frequency of 72.7 MHz with the hold loads
(``signoff sim ... --corner ss_cold``, extracted core of commit b292884). With the wiring,
θ = 152.5 Ω · 1.829 pF · 0.720 · 2π · 72.7 MHz = 0.092, against 0.089 for the switch alone.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges that the locked corners leave out, in both ranges, with ``make -j3 -k crossings`` on commit
9fef754 (the loop runs again on commit bb6bf55 after the fold of its margins, Design failures,
Common-mode margin a turn away). The sine bench, the longest, ran at the two hot crossings only,
on commit f1b862e, with ``signoff sim signoff/crossings/lerhold.toml sine --corner CROSSING
--samples 0 -j 1``, which runs both ranges. The configuration signoff/crossings/lerhold.toml includes
signoff/lerhold.toml and adds the crossings, each with the locked bench conditions. Each run is
``signoff sim signoff/crossings/lerhold.toml BENCH --corner CROSSING -j 1``, with ``--at r12=1``
for the 12-bit runs (named BENCH_12), and its log is kept in build/crossings/BENCH.CROSSING.log.
The loop, noise, flip and clkgen benches hold the extracted core, and the other benches are
schematics.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res and cap
   * - ss_cold (a locked corner)
     - ss
     - 1.62 V
     - −40 °C
     - high
   * - ff_hot_lowv
     - ff
     - 1.62 V
     - 125 °C
     - low
   * - ss_lowrc_hot
     - ss
     - 1.62 V
     - 125 °C
     - low
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - −40 °C
     - low
   * - ff_highrc_cold
     - ff
     - 1.98 V
     - −40 °C
     - high

Figures are given in the order of the table above, 10-bit range first.

.. list-table::
   :header-rows: 1
   :widths: 10 42 24 24

   * - bench
     - figures
     - row or budget
     - result
   * - boot
     - Ron 82.4, 126.7, 128.5, 85.7, 42.1 Ω; variation 4.7, 12.4, 5.8, 5.9, 3.1 %
     - budget: Ron ≤ 150 Ω, variation ≤ 20 %
     - met at every crossing
   * - ota
     - gain at ±0.4 V 58.2, 47.9, 45.7, 58.3, 59.5 dB; f_u 213, 174, 202, 259, 217 MHz;
       supply 0.63, 0.77, 0.90, 0.81, 0.65 mA. 12-bit: gain at ±0.4 V 52.8, 39.4, 34.8, 52.3,
       54.9 dB; f_u 296, 246, 285, 347, 314 MHz; supply 1.09, 1.47, 1.70, 1.39, 1.24 mA
     - budget: gain ≥ 60 dB at ±0.4 V, f_u ≥ 100 MHz, supply ≤ 0.9 mA
     - f_u met. Gain at ±0.4 V missed at every crossing in both ranges, by most at the hot
       crossings with low resistors and in the 12-bit range, whose current is 1.95 times higher.
       Supply 0.6 µA over at ss_lowrc_hot in the 10-bit range; the 12-bit current is over the
       10-bit budget by design.
   * - bias
     - running current 13.3, 32.0, 35.7, 16.4, 13.9 µA; supply 108, 174, 203, 149, 117 µA, and
       159, 247, 287, 212, 181 µA in the 12-bit range; start-up 0 µs for both ramps in both
       ranges
     - row bias_startup ≤ 10 µs; running current 10-40 µA; budget: supply ≤ 0.15 mA
     - row met at every crossing; supply budget missed at ff_hot_lowv and ss_lowrc_hot in the
       10-bit range and at every crossing in the 12-bit range
   * - testnet
     - Ct 234.1, 177.2, 177.2, 177.2, 234.1 fF; charge still to move 5 ns after P2T 0.086 % at
       most; SP spread after 5 ns 0.47 mV at the cold ss crossings, at most 0.0013 mV elsewhere,
       and SPB alike in the 12-bit range
     - row testnet_settle ≤ 1 %
     - met at every crossing in both ranges
   * - loop
     - pm_dm 85.1, 86.5, 85.9, 84.2, 86.7°; pm_cm 93.6, 81.8, 89.9, 89.2, 84.9°. 12-bit: pm_dm
       92.4, none, 86.8, 90.9, 88.3°; pm_cm 89.1, none, 82.1, 82.5, 77.5°
     - rows pm_dm, pm_cm, pm_dm_12 and pm_cm_12 ≥ 55°
     - met wherever measured. At ff_hot_lowv in the 12-bit range the bench's operating point put
       both outputs at 0.16 V, 0.65 V from VCMO, so it printed no figure. The case stands on the
       pending list.
   * - flip
     - flip A 148.1, 48.3, 74.6, 148.1, 27.5 Ω; flip B 253.6, 82.3, 127.4, 253.6, 46.7 Ω; output
       load 6.52, 5.56, 5.57, 5.24, 6.79 pF, and 11.54, 9.66, 9.64, 9.12, 12.05 pF in the 12-bit
       range
     - θ ≤ 0.3
     - flip A as before; θ of the 12-bit range was not worked out from these runs
   * - clkgen
     - p1e_lead 611, 433, 634, 612, 290 ps; gap 940, 583, 838, 941, 362 ps. 12-bit: p1e_lead
       611, 431, 634, 612, 290 ps; gap 937, 298, 836, 936, 364 ps; P1S and P1R in test mode at
       most 0.10 % of VDD; retime error at most 117 ps; P2 after CLK 2.88, 2.14, 2.76, 2.88,
       1.51 ns
     - rows p1e_lead, p1e_lead_12 ≥ 200 ps, gap, gap_12 ≥ 300 ps, p1s_test, p1r_test ≤ 10 %,
       retime ≤ 200 ps; budget: P2 within 3 ns
     - gap_12 missed at ff_hot_lowv with 297.5 ps, where the P1R and P2R paths of the 12-bit
       range close the non-overlap; the case stands on the pending list. All else met.
   * - noise
     - 176.7 µV at ff_hot_lowv and 172.6 µV at ss_lowrc_hot, both at 125 °C. 12-bit: 134.8 µV
       and 125.7 µV
     - rows noise ≤ 250 µV and noise_12 ≤ 125 µV
     - noise met. noise_12 missed at both hot crossings, as at ff_cold (pending list)
   * - sine
     - run at the two hot crossings only, ff_hot_lowv and ss_lowrc_hot: SFDR 74.20 and 72.65 dB,
       output common mode 14.8 and 14.7 mV from VCMO, power 1.61 and 1.85 mW. 12-bit: SFDR 68.26
       and 64.10 dB, output common mode 18.8 and 20.8 mV, power 2.87 and 3.30 mW
     - rows sfdr ≥ 60 dB (stretch 66), output_cm ≤ 20 mV, power ≤ 3.5 mW, sfdr_12 ≥ 72 dB,
       power_12 ≤ 3.5 mW
     - 10-bit rows met. sfdr_12 missed at both hot crossings, where the OTA's gain at full swing
       is lowest (34.8 to 39.4 dB at ±0.4 V in the 12-bit range); the case stands on the pending
       list. The 12-bit output common mode at ss_lowrc_hot is 0.8 mV over the 20 mV that
       output_cm asks of the 10-bit range

The OTA's gain at full swing falls at the hot crossings with low resistors because its current,
a Vgs difference over a res_high_po resistor, rises there and the larger saturation voltages take
the 0.41 V of headroom in each stack, and more so at the 12-bit current. The bias supply current
follows the constant-gm current, which goes as 1/R². Neither feeds a binding row directly.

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
     - sfdr_db, power_mw, cm_err_mv (row output_cm at every corner; rows sfdr_12,
       sfdr_12_mismatch and power_12)
   * - step
     - whole circuit, −0.8 V then +0.8 V differential, hold stretched to 250 ns (lerhold.measure)
     - settle_err_mv (row settling_12)
   * - testmode
     - whole circuit, 4 µs of sampling at +0.2 V differential, TE high mid-hold with TSEL low for
       three cycles, then TSEL high mid-hold for three with the input turned to −0.2 V
       (lerhold.measure), design ratio from the level of R12
     - ratio_err_pct (row test_step_12 against 0.125)
   * - startup
     - whole circuit, running current from an operating point, then fast and slow supply ramps
       (lerhold.measure)
     - t_start_us twice
   * - noise
     - core, test network and bias in hold with static phases and servoed 100 GΩ DC paths
     - vn_in_uv (rows noise_12 and noise_12_stretch)
   * - loop
     - the same, with the differential loop broken at Cs and the common-mode loop at VCMFB
     - pm_dm_deg, pm_cm_deg (rows pm_dm_12 and pm_cm_12)
   * - clkgen
     - whole circuit as the load, TE, TSEL and R12 toggled mid-track and mid-hold; P1S and P1R
       read over the track phases that TE, retimed, has reached; widths of P1S, P1T and P2T against
       P1 and P2, of P1R against P1S and of P2R against P2; R12L and R12LB after each change of
       range
     - p1e_lead_ps, gap_ps, p1s_test_pct, p1r_test_pct, retime_err_ps, r12l_settle_ns (rows
       p1e_lead_12, gap_12, p1r_test, retime and range_level)
   * - stress
     - whole circuit on the ff_cold corner at −40 °C and 125 °C, a steady 1.35 V input, then
       full-scale samples of alternating sign, judged from the first clock edge (lerhold.stress)
     - vmax_v twice (row stress)
   * - restart
     - whole circuit held in hold for 2 µs from its operating point, then clocked at a fixed
       +0.4 V differential input; R12 turned to the other range mid-track after 28 holds and back
       mid-hold 12 holds later; output read 1 ns before each rising CLK edge, valid within the
       range's settling limit (0.78 mV or 0.195 mV) of its steady value with the common mode within
       20 mV of VCMO (lerhold.restart)
     - start_holds, change_holds twice (rows clock_start, clock_start_hot and range_change)
   * - flip
     - core in hold with the outputs forced over VDD/2 ± 0.4 V, small-signal current through the
       flip switch at 1 kHz; then at VCMO, and the capacitance on each output at 1 MHz with the
       islands at AC ground
     - flip_rmax_ohm, flip_rmid_ohm, output_load_pf, island_load_pf, and at r12 = 1
       flip_b_rmax_ohm and flip_b_rmid_ohm (no row)
   * - ratio
     - core, test network and bias in hold as in the noise bench, REFP and REFN driven
       differentially at 1 kHz, output step against the test plates' step
     - cap_ratio_err_pct (row cap_ratio, fault F1; row cap_ratio_12 against 1/16)
   * - model
     - command bench (lerhold.model): the ota, flip and noise decks at the corner, then the model
     - noise_err_pct (rows model_noise and model_noise_12), hold_err_pct, and the model's own
       figures
   * - bias
     - bias block alone with the OTA's gates as load, running current from an operating point,
       then fast and slow supply ramps (lerhold.measure)
     - t_start_us twice (row bias_startup)
   * - testnet
     - test network alone with 1.6 pF on each input plate, a test hold and then a test track;
       charge moved onto the held summing nodes, and the plates' spread 5 ns into the test track
     - ct_ff, settle_5ns_pct (row testnet_settle), sp_spread_5ns_mv, spb_spread_5ns_mv
   * - boot, ota
     - block checks with no rows; the ota bench also writes the OTA's differential input-referred
       spectrum from 1 kHz to 10 GHz for the model
     - Ron, OTA gain, f_u, NF, input-referred density at 10 MHz, slew

Rows whose names end in _12 and row p1r_test run their bench with r12 = 1 (12-bit range, above),
and rows retime and range_level run it with r12 = 0 and 1.

Every bench runs with the project's relative tolerance of 1e-4 (signoff/lerhold.toml), except
testmode and startup, which set ngspice's default of 1e-3 in their control section (startup after
each reset, which reads the deck's options again). testmode also takes steps of up to 5 ns, since
its sources are constant between their edges, and the slow start-up ramp steps of up to 20 ns
while the clock is held. Their figures are read against limits far above what this moves: at
ff_cold the worst test-step samples read 0.0771 % against 0.0747 % in the 10-bit range and
0.2514 % against 0.2493 % in the 12-bit range, and startup stayed at 0 µs at ss_cold and ff_cold
(``signoff sim signoff/lerhold.toml BENCH --corner C`` with the changed decks on commit acdf933,
against the clean-clone CI run of 4d6478d), with a third of the time points in testmode and half in
the start-up runs. The sine bench takes steps of up to 2 ns in place of 1 ns: SFDR moved by at
most 0.11 dB (89.54 against 89.43 dB at tt, 75.02 against 74.93 dB at ss_hot, 84.64 against 84.55
and 72.62 against 72.59 dB in the 12-bit range) and the output common mode by at most 0.02 mV, with
13 % fewer time points. At 1e-3 the sine bench moved by 2.8 dB at 89 dB and the output common mode
by 1.6 mV at tt, so it keeps 1e-4; step, restart and stress, whose rows are read to a fraction of a
millivolt or a single hold, were not changed.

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

The whole of ``.ci/run`` on commit b39a14f, in a clean clone with an empty HOME on this 8-core
machine with nothing else running, took 27 min 18 s of wall time against a limit of 30 min.
signoff/core.toml took about 40 s (DRC, LVS, extraction, the loop row at four corners and fault F3),
the spec check of signoff/lerhold.toml took 1538 s and its faults F1, F2, F4 and F5 another 50 s.
The wall times of the spec check's ngspice runs, eight at a time, sum to 12 003 s: sine 6021 s in 16
runs, testmode 2106 s in 48, startup 1280 s in 4, step 881 s in 8, restart 754 s in 5, stress 570 s
in 2 and clkgen 337 s in 12, the rest less than a minute. A sine run takes about 6 min with seven
others beside it. The run before the tolerance and step changes of the testmode, startup and sine
benches (Verification above), on commit 4d6478d, took 36 min 39 s, and the one on commit acdf933,
whose start-up bench still reset its tolerance, 30 min 48 s.
