| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance at 10 MHz, no light | at least 2500 | 2971 | ohm | ff_rlow temp=85 vdd=1.35 | 2971 | 4417.6 | met |
| average input current at 1 dB transimpedance compression | at least 10, at most 50 | 13.116 | uA | ff_rhigh temp=85 vdd=1.35 | 13.116 | 32.025 | met |
| supply rejection at 10 MHz | at least 20 | 11.701 | dB | ss_rhigh temp=85 vdd=1.35 | 11.701 | 13.812 | missed (stretch) |
