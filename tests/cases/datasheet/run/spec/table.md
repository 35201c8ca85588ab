| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR at full scale | at least 60 | 65 | dB | ss_hot | 65 | 66.021 | met on the schematic |
| settling error 45 ns into hold | at most 0.78 | 0.6 | mV | ss_hot | 0.5 | 0.6 | met on the schematic |
| input-referred noise at 125 C | at most 250 | 230 | uV | ss_hot temp=125 | 210 | 230 | met on the schematic |
| bias start-up after the supply ramp | at most 10 | 1 | us | tt | 0.5 | 1 | met on the schematic |
| model noise against the transistor estimate | at most 25 | 10 | % | ss_hot temp=125 | 4.7619 | 10 | met on the schematic |
| noise_stretch | at most 180 | 230 | uV | ss_hot temp=125 | 210 | 230 | missed on the schematic (stretch) |
| sfdr_stretch | at least 66 | 65 | dB | ss_hot | 65 | 66.021 | missed on the schematic (stretch) |
| start-up of the bias block alone | at most 10 | 12 | us | ss_hot | 0 | 12 | missed on the schematic |
