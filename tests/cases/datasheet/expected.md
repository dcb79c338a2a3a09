| parameter | limit | typical (tt) | worst | corner of the worst | view | run |
|---|---|---|---|---|---|---|
| `current` supply current in receive | at most 4 uA | 2.471 uA | 2.471 uA | tt | extracted core with other blocks schematic | wake, test run |
| `error` threshold error after trim | at most 4 mV | 1.5 to 3.25 mV | 3.75 mV | ss_cold sample 1 | extracted core with other blocks schematic | trim, test run |
| `reach` | at least 170 mV | 188 mV | open, 165.5 mV | ss_cold | extracted core with other blocks schematic | range, test run |
| `missed` missed-bit rate | at most 0.001 |  | open |  | model | model, test run |
| `offset` untrimmed offset, reported | reported (stretch) | -26.5 to 15.25 mV | -26.5 mV | tt sample 2 | extracted core with other blocks schematic | trim, test run |
| `far` pattern at -50 dBm | at most 0 bits (stretch) | 2 bits | 2 bits | tt | extracted core with other blocks schematic | wake50, test run |
| `noise` chain noise at \|SIG\|, an estimate | reported (stretch) | 1450 uV rms | 1479 uV rms | ss_cold | extracted core with other blocks schematic | noise_chain, test run |
