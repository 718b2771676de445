| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up: enable to 90% of final amplitude, every corner, extracted core | at most 2 | 0.25698 | us | ss_hot | 0.10386 | 0.25698 | met on the schematic |
| Worst phase spacing error from 120 degrees, over mismatch | at most 2 | 13.724 | deg | tt sample 2 | 0.42046 | 13.724 | missed on the schematic |
| Worst THD of the three sensor currents, every corner, extracted core | at most -26 | -37.154 | dBc | -43.764 | -37.154 | met on the schematic |
| Comparator edges counted in one calibration window near 20 MHz | at least 256 |  | counts |  |  |  | not measured |
| Failed checks of the calibration logic's self-checking bench | at most 0 | 0 | failures | tt | 0 | 0 | met |
