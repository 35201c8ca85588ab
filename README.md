# lerhold

lerhold is a fully differential flip-around track-and-hold for the shared 10-bit, 10 MS/s readout
ADC of a CMOS image sensor, on the 1.8 V devices of SKY130. It samples a 1.6 Vpp differential input
through bootstrapped switches onto 1.6 pF per side and holds it with a folded-cascode OTA, and a test
mode injects a known step from REFP and REFN. Its switches and amplifier are sized for the noise of
the hold phase through θ = R·C·β·ω_u, and not for kT/C alone.

```
                 REFP  REFN                           CLK  TE  TSEL
                  |     |                              |   |    |
            +-----+-----+------+             +---------+---+----+-------+
            | lerhold_testnet  |<--P1T P2T---| lerhold_clkgen           |
            | TP TN swap,      |             | non-overlap, early phase |
            | CM short         |             |                          |
            +--+-----------+---+             +---------+----------------+
               | SP SN     | TP TN (Ct in the core)    | P1E P1 P1S P2 and complements
 INP--Rsrc--[lerhold_boot]--SP--||Cs+--XP--+---------------------------+--OUTP--Cadc
 INN--Rsrc--[lerhold_boot]--SN--||Cs- --XN-| lerhold_core              |--OUTN--Cadc
                                           | OTA, SC CMFB, Cs and Ct,  |
                                           | flip and reset switches   |
                                           | (drawn)                   |
                                           +------------+--------------+
                                                        | VBP VBPC VBNC VBN VCMO VCMI
                                           +------------+--------------+
                                           | lerhold_bias              |
                                           +---------------------------+
```

## Results

Figures from one `bash .ci/run` in a clean clone of commit 2f936f0 (`signoff run
signoff/lerhold.toml` and `signoff run signoff/core.toml`). The core (OTA, CMFB, capacitor array
and switches) is drawn, and every bench that holds it simulated its capacitance extraction with
merged fingers. The other blocks are schematics with junction areas. signoff's own table marks
every figure of this configuration "on the schematic". Worst is the worst corner, or the worst
mismatch sample where the row asks for samples.

| row | limit | tt | worst | where | source |
|---|---|---|---|---|---|
| SFDR, 4.765625 MHz, 1.6 Vpp differential | ≥ 60 dB (stretch 66) | 91.25 dB | 80.28 dB | ss_hot | extracted core |
| SFDR under mismatch, 4 samples | ≥ 60 dB | | 90.91 dB | tt | extracted core |
| settling error 45 ns after the hold edge | ≤ 0.78 mV | | 0.019 mV | ss_hot | extracted core |
| input-referred noise estimate at 125 °C | ≤ 250 µV (stretch 180) | | 219.07 µV | ff_cold | extracted core |
| phase margin, differential loop | ≥ 55° | | 79.2° | ss_cold | extracted core |
| phase margin, differential loop, core alone | ≥ 55° | | 78.8° | ss_cold | extracted core (core.toml) |
| phase margin, common-mode loop | ≥ 55° | | 100.2° | ss_cold | extracted core |
| test-mode step against +0.25, 6 mismatch samples | ≤ 2 % | | 0.41 % | ff_cold | extracted core |
| supply power while sampling | ≤ 3.5 mW | 1.66 mW | | tt only | extracted core |
| bias start-up after 1 µs and 100 µs ramps | ≤ 10 µs | 0 µs | 0 µs | every corner | extracted core |
| model noise against the transistor estimate | ≤ 25 % | | | model not built | |
| P1E lead before P1 (project row) | ≥ 200 ps | | 272.6 ps | ff_cold | extracted core as load |
| P1 to P2 non-overlap (project row) | ≥ 300 ps | | 451.9 ps | ff_cold | extracted core as load |
| P1S level in test mode (project row) | ≤ 10 % of VDD | | 0.084 % | ff_cold | extracted core as load |
| bias block start-up alone (project row) | ≤ 10 µs | | 0 µs | every corner | schematic |
| largest device voltage in the input switch (project row) | ≤ 1.98 V | | 1.964 V | ff_cold | schematic switch |
| output common mode against VCMO (project row) | ≤ 20 mV | 11.35 mV | | tt only | extracted core |

The core's layout ends SIGNOFF PASS in `signoff/core.toml`: no DRC error in either deck, LVS
matched (75 devices, 22 ports), and the planted layout fault F3 is caught by LVS. Faults F2 and F4
are caught by their rows. The noise row misses its 180 µV stretch target at every corner, and the
wiring of XP, XN, OUTP and OUTN misses its layout budgets (67.5 fF against 50 fF, 136 fF against
100 fF). The run ended SIGNOFF OPEN: the model row and the parts not built yet stand in
`signoff/pending`.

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
does not run.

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
