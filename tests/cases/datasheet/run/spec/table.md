| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box temperature coefficient | at most 60 | 48.663 | ppm/C | ff_27 vdd=3.0 | 46.716 | 48.663 | met |
| release_engage |  | 75.3 | % | ss_m40 vdd=3.6 | 70.1 | 75.3 | met (stretch) |
| corners | | | | tt_m40 | | | met |
