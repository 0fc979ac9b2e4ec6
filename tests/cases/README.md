# Test cases

Small wrdata files written for the measurement tests. Each is broken in one way, and the reader
must refuse it.

| File | Fault |
|---|---|
| garbled.dat | a value that is not a number |
| missing_column.dat | no icore column |
| short_row.dat | a row with one value missing |
| time_backwards.dat | time goes back |

The logic bench runs the real-number model as the slice control's plant, at no corner of its own,
so it reads the model's parameters of each corner from these files. They are generated: `make
logic-parameters` writes them from the model_corners bench at each corner, and they must be
written again after a change to a block that the model characterises.

| File | Parameters |
|---|---|
| logic_tt.par | tt, 1.20 V, 27 C |
| logic_ss_cold.par | ss_cold, 1.14 V, -20 C |
| logic_ff_hot.par | ff_hot, 1.32 V, 85 C |
