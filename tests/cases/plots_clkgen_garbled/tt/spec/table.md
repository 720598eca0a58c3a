| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clk1 falling to clk2 rising, at half supply | at least 50, at most 200 | 101.9 | ns | tt | 101.9 | 101.9 | met on the schematic |
| average dvdd power at 15 kHz with every output loaded | at most 1 | 0.14291 | uW | tt | 0.14291 | 0.14291 | met on the schematic |
