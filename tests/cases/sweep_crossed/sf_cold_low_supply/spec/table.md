| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| photodiode current to slicer input, top code | at least 68 | 66.912 | dB ohm | sf_cold_low_supply | 66.912 | 66.912 | missed on the schematic |
| -3 dB bandwidth of the transimpedance, top code | at least 1.2 | 1.7403 | GHz | sf_cold_low_supply | 1.7403 | 1.7403 | met on the schematic |
| baseline shift after 32 identical bits, as a share of the slicer-input swing | at most 10 | 3.125 | % | sf_cold_low_supply | 3.125 | 3.125 | met on the schematic |
| average photocurrent left at the TIA input once the offset loop settles from a start 0.1 V off its operating point, as a share of 67 uA | at most 10 | 12.5 | % | sf_cold_low_supply | 12.5 | 12.5 | missed on the schematic |
| slicer-input eye height on PRBS7 at -10 dBm OMA and a 3 dB extinction ratio (80 uA pp on 120 uA) | at least 100 |  | mV |  |  |  | not measured |
| slicer-input eye height on PRBS7 at -6 dBm OMA and a 6 dB extinction ratio (201 uA pp on 168 uA) | at least 100 |  | mV |  |  |  | not measured |
| pulse-width distortion at the slicer input, the worse of the two input points | at most 0.1 |  | UI |  |  |  | not measured |
| average photocurrent left by the offset loop, the worse of the two input points, as a share of that point's peak-to-peak photocurrent | at most 10 |  | % |  |  |  | not measured |
