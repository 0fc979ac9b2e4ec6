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

`make rest-sweep` (outside CI) applies two patches to copies of the project, never to the product.
The sweep writes its values in place of each patch's placeholder before it applies it, and
`tests/test_rest_sweep.py` checks that both still apply to the product's sources.

| File | Configuration |
|---|---|
| rest_count.patch | the slice control holds its count at its reset value, written for @LEVEL@, and the copy's tone bench may run to 3 us |
| rest_shift.patch | the OTA's reference moves by @SHIFT@ mV, as an offset of the OTA would, which moves the rest point by that over the divider's ratio |
