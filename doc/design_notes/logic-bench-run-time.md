# Logic bench run time

## What failed

With the power sequencer and its checks added, the logic bench took 11.0 s (`vvp` of nunitsteer_ctrl_tb alone), against a few seconds for a test that `make test` runs every time.

## Cause

Every check built its message with `$sformatf` before it knew whether the check had passed. The monitor makes about twenty checks on each of some 90,000 edges, so most of the time went into formatting text that was never printed. The model's update grid of 0.5 ns added the rest, because random codes keep the outputs settling between searches.

## Fix

- A `CHECK` macro formats the message only when the condition fails. The first version broke the `if ... else` around the d register check, because the macro's own `if` took the `else`. Those branches now have `begin ... end`.
- The model steps every 5 ns in this bench. The comparator is strobed 12 or 16 cycles after the last trim change, when the model has stopped updating and holds its exact final level, so the coarser grid changes no decision.

Both benches then took 3.3 s in tests/logic/run.sh, with the same 1049 results and no failed check.
