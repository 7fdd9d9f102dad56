# Power-on search before the bias was up

## What failed

In a power-up run with trim_start held high through reset and rst_n released 0.1 us after a 1 us supply ramp, the search started on the first clock edge after the release. VBC, a slow gate line, was still rising, so the reference read a dead cascode node. The search stored a code 29.5 % off nominal and raised trim_done as if it had trimmed.

## Cause

The control logic started a search on any trim_start edge, and a trim_start high at reset release counted as an edge. Nothing in the logic knew when the bias was up, and the comparator was strobed 16 cycles after the release.

## Fix

- The macro gains PD and HOLD, and every segment is off while either is high.
- The logic holds HOLD high for 48 cycles after reset release or after pd falls, then waits 80 more cycles before it raises ready. Both counts are localparams, to be set from the start-up runs.
- A search starts only with ready high. A trim_start edge at any other time sets a request flag, which survives power-down and a running search, so no request is lost and none starts early.
- power_down is synchronised by two flip-flops. A search that power-down interrupts is aborted, the previous code and flags are restored, and the search runs again after the wake.

The logic bench counts the edges from bias enable itself and fails on any strobe before edge 144. The planted fault poweron_wait, a search that starts without waiting for ready, gave 14396 failed checks in a run of tests/logic/run.sh on a patched copy, among them strobes from edge 17 after the release.
