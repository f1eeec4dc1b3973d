| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box temperature coefficient | at most 60 | 48.663 | ppm/C | ff_27 vdd=3.0 | 46.716 | met |
