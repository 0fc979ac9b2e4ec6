# Test cases

Small wrdata files written for the measurement tests. Each is broken in one way, and the reader
must refuse it.

| File | Fault |
|---|---|
| garbled.dat | a value that is not a number |
| missing_column.dat | no icore column |
| short_row.dat | a row with one value missing |
| time_backwards.dat | time goes back |
