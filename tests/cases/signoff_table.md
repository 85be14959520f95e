| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Normal read correct for a blown link of 1 kohm or more | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Access from RWL to DOUT | at most 10 | 8.009 | ns | ss_cold | 8.009 | 8.009 | met on the schematic |
| Normal read correct for a blown link of 1 kohm or more, under mismatch | at most 0 | 0 |  | ss_cold sample 1 | 0 | 0 | met on the schematic |
