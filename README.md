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

Figures from one `bash .ci/run` in a clean clone of commit 2de31fc (`signoff run
signoff/lerhold.toml` and `signoff run signoff/core.toml`, both SIGNOFF PASS, 38 min in all). The
core (OTA, CMFB, capacitor array, output load and switches) is drawn, and every bench that holds it
simulated its capacitance extraction with merged fingers. The other blocks are schematics with
junction areas. signoff's own table marks every figure of this configuration "on the schematic";
the source column below is taken from what each run simulated. Worst is the worst corner, or the
worst mismatch sample where the row asks for samples. `doc/datasheet.rst` holds every row with its
run.

| row | limit | tt | worst | where | source |
|---|---|---|---|---|---|
| SFDR, 4.765625 MHz, 1.6 Vpp differential | ≥ 60 dB (stretch 66) | 90.98 dB | 77.01 dB | ss_hot | extracted core |
| SFDR under mismatch, 4 samples | ≥ 60 dB | | 90.87 dB | tt | extracted core |
| settling error 45 ns after the hold edge | ≤ 0.78 mV | 0.023 mV | 0.322 mV | ss_hot | extracted core |
| input-referred noise estimate at 125 °C | ≤ 250 µV (stretch 180) | 160.3 µV | 174.9 µV | ff_cold | extracted core |
| phase margin, differential loop | ≥ 55° | 86.3° | 84.8° | ss_cold | extracted core |
| phase margin, differential loop, core alone | ≥ 55° | | 84.7° | ss_cold | extracted core (core.toml) |
| phase margin, common-mode loop | ≥ 55° | 100.9° | 100.1° | ss_cold | extracted core |
| test-mode step against 0.25 (REFP − REFN), 6 mismatch samples | ≤ 2 % | | 0.38 % | ff_cold | extracted core |
| supply power while sampling | ≤ 3.5 mW | 1.66 mW | | tt only | extracted core |
| bias start-up after 1 µs and 100 µs ramps | ≤ 10 µs | 0 µs | 0 µs | every corner | extracted core |
| model noise against the transistor estimate, 125 °C | ≤ 25 % | 0.64 % | 0.75 % | ss_hot | model against extracted core |
| P1E lead before P1 (project row) | ≥ 200 ps | 394.9 ps | 272.6 ps | ff_cold | extracted core as load |
| P1 to P2 non-overlap (project row) | ≥ 300 ps | 648.6 ps | 452.2 ps | ff_cold | extracted core as load |
| P1S level in test mode (project row) | ≤ 10 % of VDD | | 0.083 % | ff_cold | extracted core as load |
| bias block start-up alone (project row) | ≤ 10 µs | 0 µs | 0 µs | every corner | schematic |
| largest device voltage in the input switch (project row) | ≤ 1.98 V | | 1.964 V | ff_cold | extracted core as load |
| output common mode against VCMO (project row) | ≤ 20 mV | 12.03 mV | | tt only | extracted core |
| Ct/Cs against 1/8 (project row) | ≤ 2 % | 0.29 % | 0.35 % | ff_cold | extracted core |

The core's layout ends SIGNOFF PASS in `signoff/core.toml`: no DRC error in either deck, LVS
matched, and the planted layout fault F3 is caught by LVS. Faults F1 (Cs of 8 units, caught by the
Ct/Cs row), F2 and F4 are caught by their rows in `signoff/lerhold.toml`. Both stretch targets are
met at every corner. The flip-around model (`python -m lerhold.model`) agrees with the transistor
noise estimate within 0.8 % and attributes 135 µV of the 175 µV at ff_cold to the OTA in hold; the
14-unit MIM load across the outputs was added for that reason. `signoff/pending` lists what is
still open: the wiring of XP, XN, OUTP and OUTN misses its layout budgets (68 fF against 50 fF,
192 fF against 100 fF), and two block budgets (OTA gain at full swing, bias supply current) are
missed at some corners and crossings without costing a row.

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
