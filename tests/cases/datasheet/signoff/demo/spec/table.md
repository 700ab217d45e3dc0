| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wake-up to within 0.5% of final VREF after PD falls | at most 20 | 14.513 | us | fs_hot | 9.4683 | 14.513 | met |
| Verilog-A model against the transistors | at most 1.5 | 0.067085 | mV | sf_cold | 0.036087 | 0.067085 | met |
| the model's VREF at 27 C | at least 0.735, at most 0.765 | 0.74674 | V | sf_cold | 0.74674 | 0.74949 | met |
| VREF at code 1000 before the loader's write | at least 0.735, at most 0.765 | 0.74877 | V | tt | 0.74877 | 0.74877 | met on the schematic |
| failed checks of the trim register's reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| failed checks of the register driving the model | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow corner | at least 0 | -0.12 | ns | tt | -0.12 | -0.12 | not met (pending) |
| PSRR at 10 kHz | at least 45 | 55.182 | dB | fs_hot | 55.182 | 61.229 | met (stretch) |
