| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|20 log10(\|V_I\| / \|V_Q\|)\| over the band | at most 0.2 | 0.15 | dB | hot | 0.1 | 0.15 | met |
| largest \|arg(V_I / V_Q) - 90 deg\| over the band | at most 1 | 0.3 | deg | cold | 0.05 | 0.3 | met |
| least image-rejection ratio over the band in each mismatch sample | at least 30 | 38 | dBc | tt sample 4 | 38 | 44 | met |
| bounding box of the layout | at most 25000 | 12000 | um2 | the bounding box of ppf3 | 12000 | 12000 | met |
| irr_typical | at least 40 | 43 | dBc | tt | 43 | 43 | met (stretch) |
