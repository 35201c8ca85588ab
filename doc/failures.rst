Design failures
===============

Each entry records a failure met while the first cut was designed, its cause and the fix. Figures
come from schematic simulations with signoff sim at the corner named.

Input switch and clock generator
--------------------------------

Bottom plate pulled below VSS
   At turn-on the bottom plate of the bootstrap capacitor floated to −0.3 V, because the pass
   device drew charge from the top plate before the input device tied the bottom plate to the
   input. Node X followed and saw 2.27 V. The top-plate pull-up was made strong (W = 12 µm) and the
   pass device weak (W = 1 µm).

Discharge node above the rail
   The protection node overshot VDD at turn-off and put 2.04 V across the discharge device. A
   cascode with its gate at VDD was placed in the discharge path.

Full supply across the input switch devices
   At ff_cold the supply equals the 1.98 V device limit, and in the whole circuit the clock phases
   overshoot the rail by up to 41 mV through the drivers' gate-drain capacitance. Node X of the
   bootstrap was kicked to 2.045 V while the switch gate was at 0 V (stress bench). Inner rails
   0.14 V inside the supply now carry the switch's parked levels and its own clocks. Diode-only
   inner rails sat too far inside to turn the switch off, gate discharge into the soft rail slowed
   turn-off sixfold, and a fast inner clock kicked X by 0.13 V. The working cell uses a resistor
   divider with MIM units and clamps, discharges the gate to VSS, and drives X weakly. The figure is
   now 1.963 V.

Rail overshoot of local inverters
   Inverters inside the bootstrapped switch, tried as a delay on the bottom-plate release,
   overshoot the rails by 10-30 mV and made the stress figure worse. They were removed.

Delay chain too slow, then too fast
   A chain at L = 0.5 µm gave 2.6 ns from the CLK edge to P2 at tt, and one at L = 0.15 µm gave a
   P1E lead of only 187 ps at ff_cold. L = 0.25 µm meets both.

No low-Vt PMOS at 0.15 µm
   pfet_01v8_lvt has no model below L = 0.35 µm, so every low-Vt transmission gate has its PMOS
   half at 0.35 µm.

Amplifier, common-mode feedback and bias
----------------------------------------

Folded cascode gain of 59 dB
   A plain folded cascode gave 59 dB at mid-swing and 54 dB at ±0.4 V at tt, because the
   conductance at the folding node (sink near triode plus the input pair) limits the output
   resistance, and a longer L hardly helped. The NMOS cascodes were gain-boosted.

Gain boost near the unity-gain frequency
   The first boost loops crossed over near f_u and cut the phase margin to 35-46°. Two MIM units on
   each boost output slowed the loop to about 15 MHz, and the margin was back to 63°.

Slow doublet of the gain boost
   With the boost slowed, the whole circuit settled to 4.87 mV at ss_cold and 1.12 mV at ss_hot
   45 ns into hold, and SFDR fell to 59.45 dB at ss_cold (step and sine benches). The boost loads
   charged their nodes at about 22 V/µs and took about 20 ns to recover after each step, and at
   ss_cold the boost held the folding nodes at 0.12 V, so the sinks fell into triode and their
   current followed the folding node. The boost was removed. Lower saturation voltages (denser
   bias, wider sinks, less top current) keep 61 dB at mid-swing, and the static third harmonic
   stays under −80 dB.

Cascodes in triode at ss_hot
   VBPC left 0.32 V across the top sources, so the PMOS cascodes had 0.09 V at 1.21 V out, and the
   gain at ±0.4 V per side was 33-44 dB at ss_hot. The density of VBP was halved, the top current
   lowered below the pair current, and the triode devices of the cascode bias widened by 1.6 times.
   A 2.4 times wider split put the sinks into triode at tt and ss_cold and was dropped.

Bias current rising with temperature
   The constant-gm current doubles from −40 °C to 125 °C, so the OTA drew 1.24 mA at 125 °C and had
   no headroom at ss_hot. A first flat current from regular-Vt devices in strong inversion still
   rose 1.6 times over temperature, and at ss_cold its stacked Vgs lay above VBP. Low-Vt devices
   in weak inversion over a resistor now hold the OTA current within 7 %.

Sinks in triode
   A lower folding-node level (a wider common-source boost stage) pushed the sinks into triode.
   The noise factor rose sharply and ss_cold failed. The change was reverted.

Cascode bias kicked while slewing
   VBNC moved by 0.6 V during slewing, through the gate-drain capacitance of the cascodes. VBNC and
   VBPC are decoupled by MIM units.

Start-up pull-up in a bad model bin
   A 0.42/20 µm start-up pull-up fell in a kit model bin that fails BSIM parameter checking at ss.
   It is drawn at L = 6 µm.

Output common mode 10 mV low
   The VBN replica sat 10 mV low, and this offset appears directly in the output common mode of the
   switched-capacitor CMFB. The replica is sized 9 % up, which left 1.7 mV in the operating point at
   tt. Clocked, the output common mode sits above VCMO instead: ``signoff sim`` of the sine bench at
   tt on the circuit of commit ea7f8f9 read 9.3 to 10.6 mV over the 128 hold ends, and the ``.ci/run``
   of that commit read 10.6 mV at most. The project row output_cm holds it within 20 mV.

Outputs at a rail after a clock stop
   The switched-capacitor CMFB gives VCMFB no DC path, so with the clock stopped in hold the
   outputs drifted to a rail, and after the clock started the refresh capacitors took about 13
   cycles to bring the common mode back. At ff, 1.98 V and 125 °C each track edge meanwhile kicked
   SP above VDD (stress bench, 2.064 V). A continuous-time common-mode pair on each output, always
   on, brought the first valid hold to the third or fourth, but its drive falls with the
   differential swing, so it moved the common mode with the signal: the sine bench at ss_cold
   read 25.5 mV of common-mode error and 84.1 dB SFDR against 18.0 mV and 89.4 dB without it
   (schematic). The pairs now run only while a stopped-clock detector sees no track phase for
   about a microsecond.

Long devices with no operating point
   The detector's sink first had L = 20 µm and the pairs' tails L = 12 µm, both at W = 0.42 µm.
   With them the operating point of every whole-circuit bench failed at ss_cold and ss_hot, with
   NaN on every node after gmin and source stepping. Two sinks of L = 8 µm in series and tails of
   L = 8 µm converge at every corner (step bench, schematic).

Testbenches
-----------

Plain 100 GΩ DC paths
   In the noise and loop benches, XP sat at 0.27 V instead of VCMI at 27 °C through 1 TΩ, and at
   125 °C through 100 GΩ it fell to 0.02 V with the outputs at the rail. Junction and off-switch
   leakage is larger than the resistor current. Each 100 GΩ noiseless resistor is now driven by a
   servo that settles below 1 Hz.

Common-mode guard that did not guard
   The loop bench read its common-mode offset from the operating-point plot after the AC runs had
   replaced it, so the test failed quietly and phase margins were printed with the outputs 0.44 V
   off VCMO. The offset is carried in a control variable.

Missing factor in the loop probe
   The capacitor-current replica of the differential probe first lacked the factor of 16 of the Cs
   array and read 96° where a real loop break gave 84°. The break is now compared against the
   probe on the same netlist.

Flip switch first sized for a slower amplifier
   The flip switch was first sized for f_u = 120 MHz and β = 0.82. The amplifier reached 184 MHz at
   ss_cold with β = 0.76, so the PMOS half grew from 100 µm to 150 µm. The final amplifier, without
   gain boost, reaches 204-212 MHz there, and the switch's 168.9 Ω peak gave θ = 0.32 (flip and loop
   benches at ss_cold). The switch grew again to 84 µm and 170 µm, for 148.1 Ω and θ = 0.27.

Control-language traps
   In ngspice control blocks, < and > in a let line redirect output to a file, so comparisons use
   lt and gt. A vector lives in one plot, so values carried across analyses go through set
   variables. $name.txt reads a variable called name.txt, so file names use {$name}.

Layout of the core
------------------

Figures in this part come from ``signoff run`` of signoff/core.toml or of a test cell of one
section, with Magic's capacitance-only extraction.

Generator needs a box
   ``magic::gencell`` stopped with "Box tool must be present" in a new cell. The scripts run
   ``box 0 0 0 0`` after loading the cell.

Old geometry read back
   ``load`` reads a saved .mag of the same name and paints over it, so shapes from the previous
   run came back, and with the array's generated cells reloaded the script stopped on a name
   clash. ``make layout`` empties build/layout before it draws.

Paint inside a namespace
   Inside the amplifier's namespace ``paint`` resolved to a procedure of the same name, and
   ``::paint`` fails in this Magic with an empty message. The scripts call ``magic::paint``.

Via enclosures
   Vias drawn with the kit's procedures on the generator's narrow stripes failed via.5a, via2.4a,
   met2.5 and met3.4 in one deck or the other. Each via now gets a small patch of both metals
   around it, and a via2 on a 0.3 µm finger at 0.48 µm pitch sits inside the finger and relies on
   the directional enclosure, because a widened finger left 0.08 µm to its neighbour (m2.2).

MIM spacing
   A capm gap of 2.0 µm between rows with its contact extension left 1.0 µm between plates, and
   met3 drawn 1.0 µm from a capm failed capm.11 (1.34 µm). The rows now leave 2.2 µm, and other
   met3 stays 1.34 µm from capm and 1.2 µm from another unit's bottom plate.

Finger width of the input pair
   LVS first reported the pair at W = 480 µm against 240 µm, because the fingers were drawn at
   10 µm while ``w`` is the total over ``nf``. The first cut then used 5 µm fingers.

Floating dummy plates
   LVS found 44 floating top plates, because the metal4 short of each dummy unit stopped at the
   capm edge, short of its contact. The tab now runs to the contact, and every dummy unit and
   transistor has all its terminals on VSS or VDD, where LVS drops it.

Top-plate contact counted as wiring
   Magic counts metal4 over a MIM plate as metal4 to metal3 overlap, so a full-area top-plate
   contact added about 4.5 fF a unit between the plates, outside the device and not shared by Ct.
   The top contact is a 0.59 × 0.5 µm pad at the channel edge of each unit.

Summing nodes over budget
   With Cs+ and Cs− in alternating columns, metal5 bridges carried each summing node over the
   other's track and XP read 48 fF inside the array. Crossed halves (Cs− then Cs+ in the upper row,
   the mirror in the lower, Ct at the centre) keep one track a node, and the array's share fell to
   34 fF. In the amplifier each 5 µm pair finger added 0.73 fF to its gate, mostly to the tail
   well, so the 48 fingers a side set a floor near 35 fF. Fingers of 10 µm brought the section to
   28 fF. The whole core reads 67.5 fF against the 50 fF budget, which stays on the pending list.

Outputs over budget
   Full metal1 source and drain stripes added about 30 fF on each output in the cascode rows, and
   full-width metal2 bars over the flip switches covered the other net's stripes. The stripes now
   stay on li with metal only at the bus landings, and the switch bars are drawn stripe by stripe.
   The flip switch's own stripes still give 36.5 fF from each output to its input plate, and the
   core reads 136 fF against the 100 fF budget.

Input plates coupled
   Straps of the lower row ran under plates of the upper row of the other side and coupled SP to
   SN by 76 fF. Routing them through the column gaps was worse (81 fF). Narrower straps under
   those plates (0.8 µm) brought it to 56 fF.

Extracted core too slow to simulate
   Magic writes every finger as a transistor, so the extracted core holds 591 devices against the
   schematic's 35 and 50 dummies. On the first drawn core the sine bench at tt took 19 min 53 s with
   it against about 4 min on the schematic. lerhold.netlist merges the fingers of each device into
   one instance with nf fingers and drops the dummies, keeping every capacitor, and the same run
   took 10 min 0 s with SFDR 91.03 dB against 90.79 dB unmerged.

Benches lost their amplifier
   Once the core was drawn, the OTA and the CMFB were no longer cells of the configuration, so the
   ota and bias benches and the loop bench's replica CMFB stopped with "unknown subckt". Each now
   includes the schematic it needs beside the extracted core.

Model of the flip-around stage
------------------------------

Hold noise read far too high
   The first model took the OTA bench's f_u as the hold loop's and integrated the OTA's whole
   input-referred spectrum. At tt and 125 °C it gave 448 µV of hold noise against the noise bench's
   182 µV. The OTA bench loads each output with 1.6 pF, but in hold the loop sees 2.89 pF (the flip
   switch's channel, the CMFB's sense capacitor and the wiring add 1.1 pF to cadc and Cs(1 − β)),
   and above f_u the bench's input-referred density rises tenfold by 10 GHz only because the OTA's
   transconductance lags. The flip bench now measures the output load with the islands at AC
   ground, the model moves f_u and the slew rate to that load, and holds the density at its value
   at f_u. The hold noise then reads 174.8 µV against 181.7 µV.

Hold load measured at 0 V
   The flip bench's first load measure set the outputs to v(vdd)/2 read after an AC run, where
   v(vdd) is the small-signal value, so the outputs sat at 0 V and the switch read 11.4 Ω. The
   level is now read from the operating point before the sweep, and the switch reads 29.1 Ω at
   VCMO (tt, 125 °C).

Planted faults
--------------

Fault build reached for the package registry
   Fault F1 rebuilds the extracted core in signoff's copy of the project, which has no .venv, so a
   plain make netlist would first build the environment with pip. The fault's build is
   make -o .venv/installed PYTHON=python3 netlist, because lerhold.netlist needs only the standard
   library.

Faults alone ran out of time
   signoff run --only faults first runs the whole spec check on the clean tree, which at -j 1
   takes hours, and signoff stopped it after 60 minutes. A whole run reuses its own spec results,
   so CI is not affected. F1 alone was shown caught with a configuration that held only the
   corners, the ratio bench, its row and the fault (100.25 to 100.43 % against 2 %, 43 s).

Layout of the core with slice B
-------------------------------

Figures in this part come from ``signoff extract signoff/core.toml lerhold_core`` (Magic's
capacitance extraction) and from ``signoff sim signoff/lerhold.toml flip --corner tt`` on the
extracted core, against the extracted core of commit 54072ef run the same way.

Stubs on another net's drop
   The clock lines of the flip switches first left for the channel on stubs just past the ends of
   their lines, and those stubs landed on the tap drops of neighbouring switches, so LVS found P2
   shorted to VDD and P2B to VSS. A clock now leaves on the gate drop of one of its own switches,
   carried on to the bottom edge.

Via2 too narrow for a cut
   Via2 areas 0.26 µm wide on the switch fingers gave no cut, so every output finger floated and
   LVS counted 40 low-Vt NMOS and 76 low-Vt PMOS devices in the layout against 20 and 20 in the
   schematic. The areas are 0.28 µm wide.

Notch at the gate loop of single-finger switches
   On the switches of W = 1 µm and 0.42 µm the via1 patch of the gate loop came within 0.1 µm of the
   loop's bars (m1.2). The via now stops 0.04 µm short of the finger's ends.

Floating ring segments
   The bottom ring was left open under every corridor that leaves the array, which cut it into
   three pieces with no VSS connection, and their plates coupled 1.6 fF to XP. The ring joins
   across those gaps in a 0.4 µm strip at its outer edge.

Straps of one slice beside and under the other's
   With every strap of slice B run down through the array beside and under those of slice A, SP
   coupled 80 fF to SPB and 41 fF to SNB. In the 10-bit range slice B is parked, so that coupling
   loads the outputs in hold, and slice B added 280 fF to the load on each output against the
   150 fF budget. The top row of slice B is now strapped up to buses of its own above the array,
   with a metal4 run down each side to its flip switch, the bottom row straight down to a bus just
   below the ring, and every strap narrowed to 0.5 µm under plates of other nets. SP couples
   25.6 fF to SPB and 18.3 fF to SNB, and slice B adds 201 fF, of which 89 fF are its devices (the
   same bench on the schematics of the two commits). The budget is still missed.

Halves of the 12-bit load side by side
   The LOADP and LOADN lines ran next to each other below the devices and coupled 13.3 fF. In the
   10-bit range each half follows its output through its short, so that coupling counted twice on
   each output. Each half now runs next to its own output, and the coupling is 6.4 fF.

Wide metal3 spacing
   The metal3 strip that doubles slice B's plate bar stood 0.3 µm below bus B, which is 4 µm tall
   and so needs 0.4 µm (m3.3cd). The strip is 0.9 µm tall.

Layout of the common-mode hold loop
-----------------------------------

Figures in this part come from ``signoff extract signoff/core.toml lerhold_core`` and from
``signoff run signoff/core.toml``, whole or with ``--only drc`` or ``--only lvs``.

Restart devices not drawn
   Once the common-mode hold loop and the stopped-clock detector were in the CMFB schematic,
   extraction failed LVS, with 1 MIM unit, 7 nfet, 4 low-Vt nfet and 4 pfet devices and 8 nets
   missing from the layout, so no bench could run on the extracted core. The amplifier script now
   draws them.

Notch beside a via stack
   The metal4 landing of the via stack on each tail switch's gate was wider than the metal4 drop
   that joined it to the idle line, and the 0.25 µm notch between landing and line failed met4.2
   and m4.2 (0.3 µm). The drop is now as wide as the landing.

Range kick capacitor not drawn
   Once the kick capacitor from R12L to VCMFB was in the core schematic, LVS found 15 MIM
   capacitors in the layout against 16 (parallel ones counted as one), with R12L short of one
   bottom plate and the sink gates' net unmatched, so ``make netlist`` stopped. The amplifier script now draws it beside the timing
   capacitor, and R12L comes down to its plate on metal4 from the array's line.

Kick capacitor too close to the timing capacitor
   With 1.3 µm between the capm of either capacitor and the metal3 plate of the other, DRC found
   7 capm.11 errors (1.34 µm to unrelated metal3). The kick moved 0.2 µm away, to 1.5 µm.

12-bit load and OTA current
---------------------------

Figures in this part come from ``signoff sim signoff/lerhold.toml BENCH --corner C --at r12=1``
with ``--samples 0``: noise at ff_cold and 125 °C, step and sine at ss_hot, on the schematic where
it says so and otherwise on the extracted core of the range load named.

Noise of the 12-bit range above its row
   With the first cut's 12-unit halves and no current step, the OTA's hold noise alone was
   113 µV of the 133.3 µV total at ff_cold (schematic), against the 125 µV row; the model put
   109 µV of it on the OTA. A larger load lowers it, but the OTA then slews for longer, and its
   current can rise only as far as the swing at ss_hot allows. Attempts, each recorded with its
   figures:

   1. 12 units, current 1.71 times the 10-bit one, extracted: 131.0 µV, settling 0.034 mV, SFDR
      74.8 dB.
   2. 20, 28, 32, 36 and 40 units on the schematic at 1.71, 1.95 and 2.2 times: 40 units at 1.71
      times read 122.8 µV with 1.45 mV of settling error; 28 units at 1.71 times settled to
      only 0.28 mV; 32 and 36 units at 2.2 times read 124.2 and 123.0 µV but 71.6 and 71.3 dB of
      SFDR, from the third harmonic as the higher current density cuts the OTA's swing.
   3. 30 units at 1.95 times, extracted: 123.8 µV, but 0.258 mV of settling error and 71.92 dB.
   4. 30 units at 2.1 times, extracted: 123.5 µV and 0.146 mV, but 71.35 dB.
   5. 24 units at 1.95 times, extracted: 125.8 µV, 0.094 mV and 72.65 dB. This is the design.

   No point tried meets noise_12, settling_12 and sfdr_12 together at their worst corners, so
   noise_12 stands on the pending list with its figure. Meeting all three needs an OTA with more
   swing at the 12-bit current (wider output devices switched in with R12), which is not built.

Common mode after a range change
   The current step of the 12-bit range moves VBN by about 56 mV at tt. With nothing else, the
   first hold after a change sat 0.33 V off VCMO in common mode, and 6 to 8 holds passed before it
   came within 20 mV (restart bench at tt, extracted core, ``signoff sim signoff/lerhold.toml
   restart --corner C --samples 0 -j 1``). Attempts, each with its figures:

   1. A MIM of a whole unit from R12L to VCMFB, schematic: overshot by 55 mV at tt, and 7 to 8
      holds with two units.
   2. 0.81 of a unit, extracted: 1 to 3 holds at tt and ff_cold, but 6 at ss_hot and 13 at
      ss_cold. At ss_cold the 12-bit range holds its common mode 20.0 mV above VCMO in steady
      sampling, at the edge of the band, so no hold counts as valid; the kick itself overshoots
      there by about 100 mV.
   3. The same kick with the VBN replica at 28 % above the sinks' density in place of 11 %, which
      moves the steady common mode about 12 mV down at every corner: ss_cold fell to 6 holds and
      its output common mode from 18.0 to 8.1 mV (sine bench), but ff_cold at 125 °C went from 5 to
      8 holds after a clock start, because its steady common mode moved from −6.5 to −19.1 mV, so
      the replica was kept at 11 %.

   The steady common mode spreads over about 35 mV between ss_cold and ff_cold at 125 °C, because
   VBN is a replica at a different drain voltage from the sinks, and a kick from a rail scales
   with VDD while the step of VBN scales with the process. range_change stands on the pending list
   with design 2. A kick that follows the step of VBN itself, or a replica at the sinks' own drain
   voltage, is not built.

Common-mode margin a turn away
   At the crossing ff_highrc_cold the loop bench printed pm_cm_deg = 444.9, because ngspice's
   continuous phase of the common-mode loop gain started a full turn away at 1 kHz (make crossings
   on commit 9fef754). The row passed, but a margin read a turn away could pass
   any loop. Each margin is now folded into [−180°, 180°), and the same case reads 84.9°.

12-bit SFDR at the hot crossings
   The sine bench at the crossings ff_hot_lowv and ss_lowrc_hot read 68.26 and 64.10 dB in the
   12-bit range against 72 dB, while the 10-bit range read 74.20 and 72.65 dB (``signoff sim
   signoff/crossings/lerhold.toml sine --corner C --samples 0 -j 1`` on the extracted core of
   commit f1b862e). The cause is the OTA's gain at full swing: at 125 °C with low resistors the
   constant-gm current rises, the 12-bit leg takes it 1.95 times higher, and the saturation
   voltages take the headroom of each stack, so the gain at ±0.4 V falls to 39.4 and 34.8 dB
   there (ota bench at the crossings). No fix has been tried; a current that does not follow the
   res_high_po resistor down at low resistance, or more headroom in the output stacks, would be the
   place to start. The case stands on the pending list as sfdr_12_crossing.

CI time with the 12-bit range
   The clean-clone ``.ci/run`` of commit 4d6478d took 36 min 39 s against 30 min, with the wall
   times of the spec check's ngspice runs summing to 16 395 s (sine 6293 s, testmode 5125 s, startup
   2457 s, eight runs at a time). The 12-bit rows doubled the whole-circuit runs, and each run
   became about 1.7 times slower: a testmode run at tt alone has 2090 circuit equations against 1391
   at commit 54072ef and takes 78 s against 47 s for about the same 22 000 time points (ngspice
   rusage). Fix: testmode and startup run at ngspice's default tolerance, testmode takes steps of up
   to 5 ns, the slow start-up ramp steps of up to 20 ns while the clock is held, and the sine bench
   steps of up to 2 ns; the figures each moved by far less than their limits (Design description,
   Verification). The first try set the start-up bench's tolerance before its reset, which reads the
   deck's options again, so it had no effect there, and CI of commit acdf933 took 30 min 48 s.
