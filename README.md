# lerhold

lerhold is a fully differential flip-around track-and-hold for the shared 10-bit, 10 MS/s readout
ADC of a CMOS image sensor, on the 1.8 V devices of SKY130. It samples a 1.6 Vpp differential input
through bootstrapped switches onto 1.6 pF per side and holds it with a folded-cascode OTA, and a test
mode injects a known step from REFP and REFN. Its switches and amplifier are sized for the noise of
the hold phase through θ = R·C·β·ω_u, and not for kT/C alone. With R12 high it runs a 12-bit range:
a second sampling slice on each input doubles Cs to 3.2 pF, and a larger output load and OTA current
switch in with it. R12 takes effect at the start of the next track phase.

```
                 REFP  REFN                           CLK  TE  TSEL R12
                  |     |                              |   |    |    |
            +-----+-----+------+             +---------+---+----+----+--+
            | lerhold_testnet  |<--P1T P2T---| lerhold_clkgen           |
            | TP TN swap,      |             | non-overlap, early phase |
            | CM short         |             |                          |
            +--+-----------+---+             +---------+----------------+
               | SP SN     | TP TN (Ct in the core)    | P1E P1 P1S P2, P1R P2R R12L, complements
 INP--Rsrc--[lerhold_boot]--SP--||Cs+--XP--+---------------------------+--OUTP--Cadc
 INN--Rsrc--[lerhold_boot]--SN--||Cs- --XN-| lerhold_core              |--OUTN--Cadc
 INP--Rsrc--[lerhold_boot]--SPB-||CsB+-XPB-| OTA, SC CMFB, Cs A and B, |
 INN--Rsrc--[lerhold_boot]--SNB-||CsB--XNB-| Ct, flip, reset, range    |
                                           | switches, loads (drawn)   |
                                           +------------+--------------+
                                                        | VBP VBPC VBNC VBN VCMO VCMI
                                           +------------+--------------+
                                           | lerhold_bias              |
                                           +---------------------------+
```

## Results

Figures from one `bash .ci/run` in a clean clone of commit b39a14f, timed with nothing else running
on this 8-core machine: 27 min 18 s in all. `signoff run signoff/core.toml` ended SIGNOFF PASS and
`signoff run signoff/lerhold.toml` ended SIGNOFF OPEN, with the two failing rows, noise_12 and
range_change, on the pending list. The core (OTA, CMFB, capacitor array with both slices, output
loads and switches) is drawn, and every bench that holds it simulated its capacitance extraction
with merged fingers. The other blocks are schematics with junction areas. signoff's own table
marks every figure of this configuration "on the schematic"; the source column below is taken from
what each run simulated. Worst is the worst corner, or the worst mismatch sample where the row asks
for samples. `doc/datasheet.rst` holds every row with its run.

Both ranges side by side (R12 low is the 10-bit range, R12 high the 12-bit range). The 10-bit limits
are the specification's; the 12-bit rows are the project's own.

| row | 10-bit limit | 10-bit tt | 10-bit worst | 12-bit limit | 12-bit tt | 12-bit worst | source |
|---|---|---|---|---|---|---|---|
| SFDR, 4.765625 MHz, 1.6 Vpp differential | ≥ 60 dB (stretch 66) | 89.54 dB | 75.02 dB, ss_hot | ≥ 72 dB | 84.64 dB | 72.62 dB, ss_hot | extracted core |
| SFDR under mismatch, 4 samples at tt | ≥ 60 dB | | 88.71 dB | ≥ 72 dB | | 84.12 dB | extracted core |
| settling error 45 ns after the hold edge | ≤ 0.78 mV | 0.074 mV | 0.546 mV, ss_hot | ≤ 0.195 mV | 0.015 mV | 0.105 mV, ss_hot | extracted core |
| input-referred noise at 125 °C | ≤ 250 µV (stretch 180) | 158.9 µV | 173.3 µV, ff_cold | ≤ 125 µV (stretch 100) | 116.6 µV | **125.8 µV, ff_cold (missed)** | extracted core |
| phase margin, differential loop | ≥ 55° | 86.5° | 85.1°, ss_cold | ≥ 55° | 88.4° | 87.4°, ss_hot | extracted core |
| phase margin, common-mode loop | ≥ 55° | 87.2° | 76.7°, ff_cold | ≥ 55° | 79.1° | 67.5°, ff_cold | extracted core |
| test-mode step against its design ratio, 6 mismatch samples, 4 corners | ≤ 2 % | | 0.077 %, ff_cold | ≤ 2 % | | 0.266 %, ss_hot | extracted core |
| Ct/Cs against its design ratio | ≤ 2 % (1/8) | 0.001 % | 0.023 %, ss_hot | ≤ 2 % (1/16) | 0.217 % | 0.235 %, ss_hot | extracted core |
| supply power while sampling, tt | ≤ 3.5 mW | 1.68 mW | | ≤ 3.5 mW | 3.06 mW | | extracted core |
| model noise against the transistor estimate, 125 °C | ≤ 25 % | 0.39 % | 0.62 %, ss_hot | ≤ 25 % | 2.52 % | 3.31 %, ss_hot | model against extracted core |
| P1E lead before P1 (project row) | ≥ 200 ps | 420.8 ps | 291.1 ps, ff_cold | ≥ 200 ps | 420.7 ps | 290.4 ps, ff_cold | extracted core as load |
| non-overlap of the phases (project row) | ≥ 300 ps | 561.9 ps | 361.2 ps, ff_cold | ≥ 300 ps | 562.1 ps | 364.3 ps, ff_cold | extracted core as load |
| P1S, and P1R in the 12-bit range, in test mode (project rows) | ≤ 10 % of VDD | 0.067 % | | ≤ 10 % of VDD | 0.096 % | | extracted core as load |

Rows of one range or of a range change:

| row | limit | tt | worst | where | source |
|---|---|---|---|---|---|
| bias start-up after 1 µs and 100 µs ramps | ≤ 10 µs | 0 µs | 0 µs | every corner | extracted core |
| phase margin, differential loop, core alone (core.toml) | ≥ 55° | 86.4° | 84.9° | ss_cold | extracted core |
| holds to a valid output after a clock start from a stop in hold (project row) | ≤ 5 | 1 | 5 | ss_cold | extracted core |
| the same at 125 °C on the fast process, stop in hold (project row) | ≤ 5 | | 5 | ff_cold at 125 °C | extracted core |
| holds to a valid output after a change of R12 (project row) | ≤ 5 | 3 | **13 (missed)** | ss_cold, after the rise | extracted core |
| output common mode against VCMO, 10-bit range (project row) | ≤ 20 mV | 11.50 mV | 17.37 mV | ss_cold | extracted core |
| largest device voltage in the input switch, clocking from a settled operating point, −40 and 125 °C (project row; power-up not covered) | ≤ 1.98 V | | 1.969 V | ff_cold at −40 °C | extracted core |
| phase widths against P1 and P2 while TE, TSEL and R12 change (project row) | ≤ 200 ps | 48.8 ps | 117.0 ps | ss_cold | extracted core as load |
| R12L and R12LB settled after the first track edge of a new range (project row) | ≤ 5 ns | 2.72 ns | 3.98 ns | ss_cold | extracted core as load |
| test charge still to move 5 ns after P2T (project row) | ≤ 1 % | 0.0002 % | 0.086 % | ss_cold | schematic |
| bias block start-up alone (project row) | ≤ 10 µs | 0 µs | 0 µs | every corner | schematic |

The core's layout, 49490 µm², ends SIGNOFF PASS in `signoff/core.toml`: no DRC error in either deck,
LVS matched, and the planted layout fault F3 is caught by LVS. Faults F1 (Cs of 8 units, caught by
the Ct/Cs row), F2 (bias start-up leg, caught by the bias block's start-up row), F4 (P1E taken from
P1, caught by the P1E lead) and F5 (range switches driven from R12LB, caught by the 12-bit Ct/Cs
row) are caught in `signoff/lerhold.toml`. In the 12-bit range the noise misses its limit by
0.8 µV at ff_cold and its stretch target everywhere, and the output takes up to 13 holds to become
valid after R12 rises at ss_cold, where the 12-bit common mode sits 20.0 mV above VCMO. Outside CI,
`make crossings` and the sine bench at the crossings find sfdr_12 at 68.3 and 64.1 dB at the hot
crossings with low resistors, and two more 12-bit cases missed at ff_hot_lowv. `signoff/pending`
lists each open item with its figure: these, the wiring of XP, XN, OUTP and OUTN against their
layout budgets, the load that slice B adds to the outputs in the 10-bit range, and two block
budgets (OTA gain at full swing, bias supply current).

Two cases are outside every row. The stress row clocks from a settled operating point: after a 1 µs
supply ramp with CLK running, the first track phases take the main device of the input switches
above 1.98 V at ff_cold, and that case fails. The clock-start rows stop the clock in hold: with CLK
stopped high nothing holds the output common mode, and after a long stop high the first holds can
be invalid. The datasheet (Power-up, Range select) describes both.

![drawn core](doc/core.png)

## Use

The circuits are in `cells/`, one subcircuit a file, the layout scripts of the core in `layout/`,
and the testbenches in `benches/`.

    make typ        # sine bench at tt on the drawn core: prints SFDR, writes build/typ/settling.png
    make test       # pytest, then signoff run on each configuration in signoff/
    make datasheet  # doc/datasheet.rst and its plots from the last signoff run of signoff/lerhold.toml
    python -m lerhold.model --corner ss --temp 125   # the flip-around model at ss_hot, 125 °C

Each target first makes `.venv` from `requirements.txt` and draws the core when its scripts have
changed. `make layout` draws the core into `build/layout` with Magic, `make netlist` extracts it and
merges the fingers of each device for simulation, and `make core` signs the core off alone with
`signoff/core.toml` (DRC, LVS, extraction, the loop's phase margin and the layout fault).
`make corners` and `make mc` run the sine bench at every corner and with four fixed-seed mismatch
samples at tt, `make testmode` runs the tester's sequence at tt, and `make -j2 -k crossings` runs
each block's shortest bench at the corner crossings from `signoff/crossings/lerhold.toml`, which CI
does not run, and again in the 12-bit range (runs named `BENCH_12`) for the blocks that the range
changes.

`make test` needs `signoff`, the project's sign-off command, with ngspice, Magic, netgen and the
SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands on the pending list, `signoff/pending`, which also lists the
parts not built yet. `.ci/run` installs what it needs and runs `make test`.

`python -m lerhold.model` runs the model bench of `signoff/lerhold.toml` at one corner (a corner's
name, a process with the temperature choosing among its corners, or `all`) through `signoff sim`.
The bench runs the OTA, flip and noise decks at that corner and prints the model's track noise,
hold noise, total input-referred noise and settling error at 45 ns beside the transistor estimate.

Documents are in `doc/`: the datasheet (generated by `make datasheet`), the design description,
the design review and the design failures.
