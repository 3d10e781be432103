| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from reset to a phase within 10 ps, band search included, worst of N = 30 and 31 | at most 8 | 4.278 | us | tt | 4.278 | 4.278 | met on the schematic |
| from the first returning reference edge after a 2 us loss with codes held to a phase within 10 ps | at most 1.5 | 0.312 | us | tt | 0.312 | 0.312 | met on the schematic |
| closed-loop -3 dB bandwidth after gain normalisation | at least 1.5, at most 3 | 1.9976 | MHz | tt | 1.9976 | 1.9976 | met on the schematic |
| closed-loop peaking after gain normalisation | at most 1.5 | 0.90464 | dB | tt | 0.90464 | 0.90464 | met on the schematic |
| integrated rms jitter from 10 kHz to 62.5 MHz, an estimate from simulated device noise and the loop's transfer functions | at most 1.5 |  | ps |  |  |  | not measured |
