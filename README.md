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
            | Ct+ Ct- CM short |             | non-overlap, early phase |
            +--+-----------+---+             +---------+----------------+
               | SP SN     | XP XN                     | P1E P1 P1S P2 and complements
 INP--Rsrc--[lerhold_boot]--SP--||Cs+--XP--+---------------------------+--OUTP--Cadc
 INN--Rsrc--[lerhold_boot]--SN--||Cs- --XN-| lerhold_core              |--OUTN--Cadc
                                           | OTA, SC CMFB, Cs pair,    |
                                           | flip and reset switches   |
                                           +------------+--------------+
                                                        | VBP VBPC VBNC VBN VCMO VCMI
                                           +------------+--------------+
                                           | lerhold_bias              |
                                           +---------------------------+
```

## Results

Figures from one `bash .ci/run` in a clean clone of commit ea7f8f9 (`signoff run
signoff/lerhold.toml`), simulated from the schematic with estimated wire loads. No layout is drawn
yet. Worst is the worst corner, or the worst mismatch sample where the row asks for samples.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| SFDR, 4.765625 MHz, 1.6 Vpp differential | ≥ 60 dB (stretch 66) | 92.1 dB | 80.8 dB | ss_hot |
| SFDR under mismatch, 4 samples | ≥ 60 dB | | 91.7 dB | tt |
| settling error 45 ns after the hold edge | ≤ 0.78 mV | 0.004 mV | 0.028 mV | ss_hot |
| input-referred noise estimate at 125 °C | ≤ 250 µV (stretch 180) | 211.5 µV | 224.1 µV | ff_cold |
| phase margin, differential loop | ≥ 55° | 81.9° | 78.8° | ss_cold |
| phase margin, common-mode loop | ≥ 55° | 94.9° | 94.6° | ss_cold |
| test-mode step against +0.25, 6 mismatch samples | ≤ 2 % | 0.17 % | 0.18 % | ss_hot |
| supply power while sampling | ≤ 3.5 mW | 1.65 mW | | tt only |
| bias start-up after 1 µs and 100 µs ramps | ≤ 10 µs | 0 µs | 0 µs | every corner |
| model noise against the transistor estimate | ≤ 25 % | | | model not built |
| P1E lead before P1 (project row) | ≥ 200 ps | 408 ps | 282 ps | ff_cold |
| P1 to P2 non-overlap (project row) | ≥ 300 ps | 601 ps | 418 ps | ff_cold |
| largest device voltage in the input switch (project row) | ≤ 1.98 V | | 1.963 V | ff_cold |
| output common mode against VCMO (project row) | ≤ 20 mV | 10.6 mV | | tt only |

The noise row misses its 180 µV stretch target at every corner. The run ended SIGNOFF OPEN: the
model row and the parts not built yet stand in `signoff/pending`.

## Use

The circuits are in `cells/`, one subcircuit a file, and the testbenches in `benches/`.

    make typ     # sine bench at tt: prints SFDR, writes build/typ/settling.png
    make test    # pytest, then signoff run on each configuration in signoff/

`make corners` and `make mc` run the sine bench at every corner and with four fixed-seed mismatch
samples at tt, and `make testmode` runs the tester's sequence at tt.

`make test` needs `signoff`, the project's sign-off command, with ngspice and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the pending list, `signoff/pending`, which also lists the parts not built
yet. Python packages are pinned in `requirements.txt`; `.ci/run` installs them in `.venv`.

Documents are in `doc/`: the design description, the design review and the design failures.
