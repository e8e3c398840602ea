| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read static noise margin, mean minus 3 sigma | at least 60 | 188.54 | mV | ss temp=0.0 vdd=1.08, 3sigma of 100 samples | 188.54 | 257.68 | met on the schematic |
