| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband flatness | at most 0.6 | 0.5 | dB | slow fs_mhz=13.5 | 0.25 | 0.5 | met after extraction |
| stopband attenuation | at least 30 | 31.2 | dB | tt fs_mhz=27 | 31.2 | 36.3 | met after extraction |
| trim code |  | 7 |  | tt fs_mhz=13.5 | 1 | 7 | stretch |
| settled core current against expected | at least 0.9, at most 1.1 | 1.08 |  | slow | 0.95 | 1.08 | met on the schematic |
| thd cold | at most -40 | -47.8 | dB | fast temp=-20 fs_mhz=13.5 | -52.4 | -47.8 | met after extraction |
| range change | at most 20 | 0.76 | us | tt fs_mhz=27 | 0.76 | 0.76 | met on the schematic |
