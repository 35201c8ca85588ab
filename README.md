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

RESULTS

## Use

The circuits are in `cells/`, one subcircuit a file, and the testbenches in `benches/`.

    make typ     # sine bench at tt: prints SFDR, writes build/typ/settling.png
    make test    # pytest, then signoff run on each configuration in signoff/

`make test` needs `signoff`, the project's sign-off command, with ngspice and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the pending list, `signoff/pending`, which also lists the parts not built
yet. Python packages are pinned in `requirements.txt`; `.ci/run` installs them in `.venv`.

Documents are in `doc/`: the design description, the design review and the design failures.
