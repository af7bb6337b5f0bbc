| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaped peak gain | at least 29.75, at most 40.25 | 29.876 | mV/ke | ss_1v62_0C | 29.876 | 34.663 | met on the schematic |
| Preamplifier output from Vref | at most 50 | 4.3512 | mV | tt_1v80_27C ileak=0 | 1.4692 | 4.3512 | met on the schematic |
