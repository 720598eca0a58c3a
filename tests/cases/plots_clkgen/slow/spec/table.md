| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clk1 falling to clk2 rising, at half supply | at least 50, at most 200 | 40.2 | ns | slow | 40.2 | 40.2 | missed on the schematic |
| average dvdd power at 15 kHz with every output loaded | at most 1 | 0.12508 | uW | slow | 0.12508 | 0.12508 | met on the schematic |
