| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency of the band set | at least 600 | 777.7 | MHz | slow | 777.7 | 1477.1 | met on the schematic |
| pushing, cancellation on | at most 40 | 15.12 | MHz/V | slow | 3.71 | 15.12 | met on the schematic |
| pushing, cancellation off | at most 120 | 37.51 | MHz/V | slow | 16.05 | 37.51 | met on the schematic |
| pushing, cancellation on, ten samples | at most 40 | 17.24 | MHz/V | slow sample 2 | 5.9 | 17.24 | met on the schematic |
| reference spur \| from the pump bench | at most -35 | -48.2 | dBc | fast | -52 | -48.2 | met on the schematic (stretch) |
| up and down current mismatch | at most 10 |  | % |  |  |  | not measured |
| largest phase error | at most 100 | 50.3 | ps | typ | 50.3 | 50.3 | met on the schematic |
| largest phase error | at most 100 | 50.3 | ps | typ | 27.6 | 50.3 | met on the schematic |
| failed checks of the logic bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| slew overshoot | at most 1 | 0.35 | % | slow | 0.31 | 0.35 | met |
| slew settling | at most 5 | 4.38 | us | slow | 4.16 | 4.38 | met |
| warm relock | at most 2.5 | 1.42 | us | slow | 1 | 1.42 | met |
| differences between the logic closed by the plant and by the model | at most 0 | 0 |  | typ | 0 | 0 | met |
