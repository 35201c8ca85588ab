Design review
=============

The plan was read against the specification before any circuit was designed, and each case of the
first table was worked by hand from the kit's model parameters and the plan's own equations, with
nothing simulated. Every fault that held changed the plan. The second table holds cases on the
measurements that were found later in the same way and then checked with the benches and tests
named. Each row keeps the failing case, its severity, the fix and the bench, row or test that now
covers it. Items marked as not built yet stand on the pending list.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At ss_hot the constant-gm bias raises every Vdsat to 0.21-0.27 V, so the output stacks need
       0.42-0.54 V against 0.41 V at the ±0.4 V peaks and the OTA gain falls to about 40 dB.
     - serious
     - ss_hot is the output-swing corner. Stacked devices run at Vdsat ≤ 0.18 V there, and the OTA
       keeps ≥ 60 dB at ±0.4 V per side at both slow corners.
     - sfdr row at ss_hot, ota bench (gain_swing_db) at ss_hot and ss_cold
   * - DR2
     - With static phases the CMFB node and the summing islands have no DC path, so the operating
       point of the noise and loop benches is undefined.
     - serious
     - 100 GΩ noiseless resistors give XP and XN a path to VCMI and the outputs a path to VCMFB
       through a source equal to V(VCMO) − V(VBN). Both benches print nothing unless the output
       common mode lies within 50 mV of VCMO.
     - noise, pm_dm and pm_cm rows at every corner
   * - DR3
     - A regular-Vt PMOS pair with the island at 0.41 V in hold leaves the tail no headroom at
       ss_cold.
     - serious
     - The input pair is pfet_01v8_lvt with L ≥ 0.35 µm, and 0.41 + 0.81 + 0.1 + 0.2 = 1.52 V of
       the 1.62 V supply is used at ss_cold.
     - every row at ss_cold, OTA operating point in the loop bench
   * - DR4
     - The test step was planned with the wrong sign, so a signed check reads 200 % and a magnitude
       check misses swapped wiring.
     - serious
     - The step is +2(Ct/Cs)(REFP − REFN) = +0.20 V, and the error is taken on the signed step
       against +0.25.
     - test_step row, tests/test_measure.py
   * - DR5
     - A 10 µm × 10 µm MIM unit is 206 fF, which would double Cs and leave no settling margin at
       ss_hot.
     - serious
     - Units of 7 µm × 7 µm (102 fF nominal).
     - settling row at ss_hot, island capacitance of the noise bench
   * - DR6
     - The OTA noise factor was taken as 1.67, where a folded cascode with low-Vdsat loads has
       about 5, and the flip-switch noise above the OTA bandwidth was missing.
     - serious
     - The OTA is budgeted by NF ≤ 2.5 at 125 °C, and the high-frequency switch term joins the
       budget.
     - noise row at 125 °C, ota bench (nf), model_noise row (not built yet)
   * - DR7
     - A start-up figure taken from VDD at 90 % goes negative during a slow ramp, a dead reference
       voids the run, and a 100 µs ramp with the clock running is far too long.
     - serious
     - t_start = max(0, t_half − t_90). A reference that does not start prints 20 µs. The slow
       ramp holds CLK low until t_90, and each run stops at t_90 + 12 µs.
     - startup row, tests/test_measure.py, fault F2 (not built yet)
   * - DR8
     - The switched-capacitor CMFB keeps 0.8 of its start error per cycle, so a short bench
       measures while the output common mode still moves.
     - serious
     - Every whole-circuit bench samples for 4 µs before it measures.
     - sine, step and testmode benches
   * - DR9
     - A halved tail mirror as the planted circuit fault leaves 10 ns of settling margin, so no row
       fails.
     - serious
     - The circuit fault is an 8-unit Cs on each side, which doubles the test step.
     - fault F1 (not built yet)
   * - DR10
     - A 2.0 V limit between any two terminals cannot hold in a bootstrapped switch, and nothing
       measured device voltages.
     - serious
     - \|Vgs\|, \|Vgd\| and \|Vds\| ≤ 1.98 V with the main switch's gate-to-bulk voltage excluded while
       inverted. The protection device sits at VDD during the on phase.
     - stress row at ff_cold
   * - DR11
     - The thesis's closed form for the hold noise assumes equal time constants on both capacitors,
       and its scanned eq. 4.30 drops a square.
     - lesser
     - The model starts from the general eq. 4.24 and is tested against Table 3 at β = 1/2.
     - model (not built yet)
   * - DR12
     - A 150 V/µs slew target needs about 0.96 mA in the OTA.
     - lesser
     - The slew target is 100 V/µs and the OTA current budget 0.9 mA.
     - ota bench (sr_vus, idd_ma), settling row
   * - DR13
     - TE or TSEL changing inside a phase can cut a track phase short or inject the test step
       mid-hold.
     - lesser
     - The clock generator retimes TE and TSEL to the start of track.
     - clkgen bench, testmode bench (TE and TSEL change mid-hold)
   * - DR14
     - Regular-Vt switches at 0.81 V have about 30 mV of overdrive at ss_cold, and θ of the flip
       switch peaks near 0.9 V.
     - lesser
     - Mid-rail switches are low-Vt transmission gates, and θ ≤ 0.3 holds over the whole output
       range.
     - flip bench at ss_cold, sine and settling rows
   * - DR15
     - XP wired to the OTA input named INP closes a positive loop.
     - lesser
     - OUTP − OUTN = A(INP − INN), so XP drives INN.
     - pm_dm row, sine bench
   * - DR16
     - REFP at 1.3 V with VDD at 0 V forward-biases the test switches' wells.
     - lesser
     - Benches ramp REFP and REFN with VDD, and the references must not exceed VDD + 0.3 V.
     - startup bench, datasheet (not built yet)

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR17
     - A signed settling error passes a maximum-only row when the output is too slow (the error is
       negative), and a dead test network (−100 %) passes the test-step row.
     - serious
     - settle_err_mv and ratio_err_pct are magnitudes. The model's noise_err_pct must be one too.
     - tests/test_measure.py with errors of both signs, settling and test_step rows
   * - DR18
     - t_half taken against the current at t_90 + 12 µs lets a slowly starting or stuck reference
       pass the start-up row.
     - serious
     - t_half is taken against half of the running current of a separate operating point at the
       full supply, which must lie within 10-40 µA. A reference that never reaches it prints 20 µs.
     - startup row, tests/test_measure.py
   * - DR19
     - A stress bench with a constant input never turns the input switch on with a voltage across
       it, where the flip switch leaves the plate at the previous output.
     - serious
     - The stress bench runs the whole circuit with its source resistance and, besides the steady
       1.35 V input, alternates full-scale samples so that the flip switch leaves each plate at the
       previous output.
     - stress row at ff_cold

First circuit
-------------

The landed netlists, testbenches and measurement scripts were read against the specification, and
each case was worked by hand. The serious cases were then shown or repaired with the benches named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR20
     - Ct+ and Ct− were separate MIM units in the test network, which stays a schematic, while Cs+
       and Cs− are drawn and extracted. The fringe of a top-plate contact over the bottom plate is
       1.7-2.6 fF a unit in the kit's extraction rules, about 2 % of a unit, so it adds to Cs and
       not to Ct and the test step comes out about 2 % low before mismatch.
     - serious
     - Ct+ and Ct− are two units each of the core's capacitor array, beside Cs, with every
       top-plate contact inside capm. The core gains the ports TP and TN, and lerhold_testnet
       keeps only its switches.
     - test_step row on the extracted core under mismatch, testnet bench
   * - DR21
     - The start-up figure took the first crossing of half the running current, so a reference
       that reaches 11 µA at 0.5 µs and collapses to zero by 2 µs read 0 µs.
     - serious
     - The current must stay at or above half the running value from the crossing to the end of
       the window, else the figure is 20 µs.
     - startup and bias_startup rows, tests/test_measure.py (collapse and late dip cases)
   * - DR22
     - Nothing showed that the input switches open in test mode. With TEN dropped from the P1S
       gate, the testmode bench with its inputs at common mode still read 0.17 %.
     - serious
     - The testmode bench drives +0.2 V differential and turns it to −0.2 V in the first stepped
       hold. The clkgen bench prints the largest P1S level over the track phases that TE, retimed,
       has reached, held by the project row p1s_test (at most 10 % of VDD). With TEN dropped, the
       row reads 102.1 % and the testmode ratio error 57.2 % (``signoff sim`` of both benches at
       tt on a patched copy of the schematic), against 0.10 % and 0.12 % unpatched.
     - p1s_test and test_step rows
   * - DR23
     - The OTA bench prints its noise factor on a basis that excludes γ, while the budget's
       NF ≤ 2.5 includes it, so a model that feeds one into the other reads 16-37 % high.
     - lesser
     - The model takes the OTA's input-referred density, or a noise factor on one basis that the
       design description states.
     - model_noise row, tests/test_model.py (the OTA enters as its input-referred spectrum)
   * - DR24
     - Capacitance-only extraction cannot see the metal resistance of the flip path, and θ ≤ 0.3
       has 17 Ω of margin at ss_cold. The flip bench swept 0.41-1.21 V at every corner, where tt
       and ff_cold run 0.5-1.3 V and 0.59-1.39 V.
     - lesser
     - The flip path's metal resistance is estimated from the drawn widths and lengths and kept
       under 10 Ω, and the flip bench sweeps VDD/2 ± 0.4 V at each corner.
     - flip bench, layout budget table in the design description
   * - DR25
     - The worst test-step error of 0.18 % was read as a sign that capacitor mismatch was not
       exercised, from an expected 0.4 % a unit.
     - none
     - The kit's MIM mismatch is 0.47 % µm / 7 µm, about 0.07 % a unit, and four samples of the
       testnet bench (``signoff sim signoff/lerhold.toml testnet --corner tt --samples 4``) moved
       Ct between 204.48 and 204.55 fF. No change.
     - testnet bench with samples
   * - DR26
     - With the 14-unit output load the hold loop crosses over at 34 MHz at ss_hot, so the
       full-scale step slews until about 16 ns after CLK and about six time constants of 4.8 ns
       remain. The settling row has 2.8 times margin instead of 41, and the error grows about as
       the tenth power of the load (12, 14 and 16 units read 0.121, 0.278 and 0.566 mV with the
       load in the bench decks), so about 17 units would fail it.
     - lesser
     - 14 units is the most that the core may carry, stated in the design description. The
       specification's own bound, GB ≥ 34.1 MHz at β = 0.709, is still met (46 MHz in hold).
       The worst crossing reads 0.042 mV (ff_hot_lowv).
     - settling row at ss_hot on the drawn core
   * - DR27
     - The model's settling error counts 45 ns from the loop closing and not from CLK, which
       leaves out the 2.6 ns to P2, slews the whole 0.4 V per side although charge sharing moves
       about 70 mV at once, and takes the OTA bench's slew current, measured with an ideal CMFB,
       where the slow SC CMFB lets one side draw more early on. At ss_hot it reads 0.61 mV against
       0.32 mV on the step bench, and 0.93 mV with the delay put in.
     - lesser
     - No row reads the model's settling. The design description states what it leaves out and
       quotes the step bench beside it.
     - model bench's settle_err_mv beside the step row
   * - DR28
     - After the output load was added, comments and text still gave the loop before it: the
       reset's settling under 1 ns (about 3 ns at ss_cold with the load), the flip switch's θ of
       0.27 at 204 MHz (about 0.10 at 77 MHz), and slewing of 7 ns with more than 15 time
       constants left.
     - lesser
     - Comments in cells/lerhold_core.spice and the Settling and Model sections were brought up
       to date.
     - none; text only

Drawn core
----------

The drawn core, its layout scripts and extraction, the model and the figures of the CI run were
read against the specification, and the stress bench was run once at ff, 1.98 V and 125 °C.
DR26 to DR28, above, are the project's own findings.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR29
     - At ff, 1.98 V and 125 °C the stress bench starts in hold with the clock stopped and the
       outputs near VDD, and each track edge kicks SP to 2.15-2.21 V while the main switch's gate
       is at 0 V. The row read 2.064 V against 1.98 V, and 2.17 V when judged from 0.2 µs, but it
       ran at ff_cold only and its measure skipped the first 1 µs. The output common mode took
       about 13 cycles to recover, so the first holds after a clock start were also wrong.
     - serious
     - The CMFB starts from a defined state. As built, a stopped-clock detector in lerhold_cmfb
       turns on a small continuous-time common-mode loop (one NMOS pair a side against VCMO,
       about 3 µS into VCMFB) whenever no track phase has come for about 1 µs, and the loop is off
       while the clock runs. The stress measure is judged from the first edge of the switch's
       clock, and the row runs on the ff_cold corner at −40 °C and at 125 °C. The restart bench
       counts the holds until the output is valid after 2 µs stopped in hold.
     - stress row on ff_cold at −40 °C and 125 °C (lerhold.stress, tests/test_stress.py),
       clock_start row at every corner and clock_start_hot at ff and 125 °C (restart bench,
       lerhold.restart, tests/test_restart.py)
   * - DR30
     - The flip path's metal estimate counted the plate side only (6.7-6.9 Ω). The output side,
       a single via2 cut at each end of the OUTP stub with the stub and the line, added 12.4-13.2 Ω,
       so the path was 19-20 Ω against the 10 Ω budget, and θ rose from about 0.10 to 0.11 at
       ss_cold.
     - lesser
     - The output side runs on 2 µm metal4 stubs with 16 via3 cuts at each end and lands on the
       amplifier's riser through 28 cuts. The estimate covers both sides of the switch and reads
       4.4 Ω for flip switch A and 7.3 Ω for flip switch B, by hand from the drawn core of commit
       b292884.
     - flip-path estimate in the design description (Flip path wiring), flip bench
   * - DR31
     - The model's track term uses the noise deck's island and Cs with the bench's own formula, so
       both print the same track noise (108.9 µV at ff_cold). The 0.53-0.75 % agreement of the
       totals overstates the check, since the independent part, the hold noise, agrees within
       0.87-1.2 %.
     - lesser
     - The model bench also prints hold_err_pct, its hold part against the noise bench's, and the
       design description and the datasheet's model table say that the track part is shared.
     - model bench's hold_err_pct (no row), model_noise row
   * - DR32
     - The output common-mode row ran at tt only, where VCMO equals vcm_in. At the other corners
       the flip switches meet a common-mode step of ±90 mV, and ss_cold read 17.6 mV against
       20 mV.
     - lesser
     - The row runs at every corner.
     - output_cm row (sine bench's cm_err_mv) at every corner
   * - DR38
     - After a 1 µs supply ramp with CLK running, the first track phases take the input switch
       above 1.98 V at ff_cold; with CLK stopped high nothing holds VCMFB.
     - lesser
     - Documents narrowed to what the benches run.
     - no row

12-bit range plan
-----------------

The plan's 12-bit range was read against the landed circuit and the CI run, with short decks of
off-switch capacitance and switch resistance. The plan took the fixes, and the circuit and benches
of the 12-bit range were then built to it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR33
     - With the range switch closed the loop bench broke the loop only in series with Cs A, so the
       B path stayed closed, the probe read T_A/(1 + T_B) ≈ 0.99 and no crossover was found. The
       noise bench took Cs from the SP current alone. With SPB driven β read 0.41 and no figure
       was printed, and with SPB floating the track term read 116 µV against about 71 µV. The
       model read the same deck, and the design ratio was fixed at 0.25 in the measure and in the
       ratio bench.
     - serious
     - The loop bench breaks the B path with the same probe source, in series with bank B on its
       islands XPB and XNB. The noise bench drives SPB and SNB with SP and SN in its track run and
       adds the charge of all four plates. The model reads Cs of both slices from that deck and
       takes flip A and flip B as one switch weighted by the units of each slice,
       R5 = Σn²R/(Σn)². The testmode deck writes the level of R12, from which the measure takes
       0.25 or 0.125, and the ratio bench holds Ct/Cs against 1/16 in the 12-bit range.
     - pm_dm_12, pm_cm_12, noise_12, model_noise_12, test_step_12 and cap_ratio_12 rows,
       tests/test_measure.py (design ratio of each range, a level between the two fails),
       tests/test_model.py (flip switches of two slices, units counted between two nets, r12
       reaching the block decks)
   * - DR34
     - The plan's 12-bit noise lines added to 124.1 µV, not 122 µV. With the measured island
       (2.165 pF at ff_cold) plus XPB and the range switch, β is 0.775 and the track line
       70.7 µV, so the total was 125.1 µV, and a faster OTA's wider pair took it to 126.7 µV. The
       sinks' gm, the lever named, cuts only about 5 µV, because the OTA bench's noise factor of
       7-8 is dominated elsewhere.
     - serious
     - The budget is track 71 µV, OTA 90 µV from more output load with the current to drive it,
       switches 20 µV and bias 18 µV, 118 µV in all. As built, the load steps with R12 by
       24 MIM units from each output to a centre that is joined in the 12-bit range, and the bias
       raises the OTA current 1.95 times. The OTA's hold noise stays near 103 µV, because more
       load or current costs settling_12 or sfdr_12 at ss_hot, so noise_12 is on the pending list
       at 125.8 µV.
     - noise_12 row at 125 °C and its stretch row noise_12_stretch, model_noise_12 row
   * - DR35
     - A flip B as large as flip A puts 108-129 fF on each output when off, against a 50 fF
       budget, and 0.80-0.85 pF when on.
     - lesser
     - The off budget is 150 fF, about 0.08 mV more 10-bit settling at ss_hot, and flip B counts
       in the 12-bit load. Flip B is built smaller than flip A, with NMOS and PMOS halves of 48
       and 100 µm against 84 and 170 µm. Slice B as first drawn added 200 fF to each output in
       the 10-bit range (flip bench output_load_pf at tt, ``signoff sim`` on the extracted core of
       commit 9737be1 against that of commit 54072ef), and with the 12-bit load of 24 units a
       half 223 fF (6.155 pF against 5.932 pF), so the budget is missed (pending list,
       off_load_outputs).
     - settling row in the 10-bit range, flip bench output_load_pf (no row)
   * - DR36
     - The summing node moves by −0.36 V and +0.23 V while the OTA slews, so a regular-Vt range
       switch read 142 Ω at 0.41 V but 3.2 kΩ at 0.76 V at ss_cold.
     - lesser
     - A low-Vt switch or a transmission gate with R·Cs_B ≤ 0.5 ns over 0.41-0.76 V at ss_cold.
       Each range switch is one nfet_01v8_lvt of 12/0.15 µm on R12L. No bench prints its
       resistance, so the bound is shown through settling only.
     - settling_12 row
   * - DR37
     - Raising load and current for both ranges takes the 10-bit range to about 2.7 mW against
       its 2.0 mW target. Switching the current with R12 moves the sinks' gate by about 50 mV, of
       which the CMFB removes half each cycle, so the first hold after a change is about 50 mV off
       in common mode.
     - lesser
     - Load and current switch with R12, so the 10-bit range keeps its current. The second leg of
       the bias turns on with R12L and moves the sinks' gate. The restart bench raises R12 mid-track and
       lowers it mid-hold and counts the holds after each change until the output is valid,
       common mode within 20 mV included.
     - range_change row (restart bench), power row and power_12, range_level and retime rows
       (clkgen bench)
