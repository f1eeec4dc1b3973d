| Row | Limit | Worst |
|---|---|---|
| a | b | c |
