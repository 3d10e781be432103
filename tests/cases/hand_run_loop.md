| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest distance of the DIV phase from the TDC middle-code point of this corner over the last 16 reference cycles, after a start from preset codes with a phase error | at most 10 | 6.5451 | ps | tt | 6.5451 | 6.5451 | met on the schematic |
| the same as lock_typical, at every corner | at most 10 | 6.5451 | ps | tt | 6.5451 | 6.5451 | met on the schematic |
| feedback periods on transistors that hold other than 31 DCO periods | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 1 when the first correction of the DCO code reduces the starting phase error measured between REF and DIV | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| supply power of the locked loop on transistors with the fabric load | at most 80 | 24.197 | mW | tt | 24.197 | 24.197 | met on the schematic |
| largest difference between the phase-step responses of the model and the transistors, as a share of the step | at most 20 | 7.2297 | % | tt | 7.2297 | 7.2297 | met on the schematic |
| reference spur of the locked DCO output | at most -45 | -65.376 | dBc | tt | -65.376 | -65.376 | met on the schematic (stretch) |
