# Power-on trim against a dead reference

## What failed

We ran the power-on that the datasheet recommended (trim_start held high through reset, rst_n released 0.1 us after a 1 us supply ramp, CLK running from the start of the ramp, code 255) as benches/poweron.sp at ss_cold on the design of commit a7131ee (`signoff sim signoff/nunitsteer.toml poweron --corner ss_cold`, 2026-12-26, 3.2 CPU-minutes, unit array extracted). The search stored trim code 24, raised trim_done, and left the full scale at 0.648 V, 29.7 % above the 0.5 V target. At ss_cold the untrimmed full scale is near 0.53 V, so a code near 5 is right. IOUTP peaked at 0.943 V at 4.04 us, 1.45 times its final level.

| Time | VBC | VBP | XA | XR | VREG | IOUTP | trim code |
|---|---|---|---|---|---|---|---|
| 1.0 us | 1.340 V | 0.531 V | 0.457 V | 0.193 V | 0.049 V | 0.000 V | 10 |
| 1.5 us | 1.213 V | 0.297 V | 1.616 V | 1.078 V | 0.327 V | 0.000 V | 16 |
| 2.5 us | 0.930 V | 0.016 V | 1.611 V | 1.614 V | 0.965 V | 0.085 V | 24 |
| 3.5 us | 0.707 V | 0.044 V | 1.536 V | 1.548 V | 0.754 V | 0.734 V | 26 |
| 4.0 us | 0.605 V | 0.114 V | 1.470 V | 1.479 V | 0.658 V | 0.941 V | 26 |
| 5.8 us | 0.434 V | 0.224 V | 1.304 V | 1.305 V | 0.509 V | 0.648 V | 24 |

## Cause

VBC, the gate line of the 272 cascode units (about 18 pF), is pulled up with the supply during the ramp and then comes down on the 4 uA of IBC alone, about 0.22 V/us, so it needs about 4 us to reach its 0.43 V. Meanwhile the segment cascodes are off and XA sits at VDD. The OTA follows XA and drives XR to VDD too, so the reference units lose their drain-source voltage and ITRIM pulls VBP down to a few millivolts. When VBC arrives every unit conducts hard and the output overshoots. The search's first trials read that overshoot and kept the wrong bits. The earlier pending entry blamed VBP's settling for the overshoot. The trigger is VBC's slow start and a regulation loop that follows a dead cascode node.

## Fix

- The control logic started a search on the first clock edge after the release, because a trim_start high at reset release counted as an edge and nothing in the logic knew when the bias was up. A search now starts only with ready high. A trim_start edge at any other time sets a request flag, which survives power-down and a running search.
- The macro gains PD and HOLD. HOLD keeps VBP at VDD and parks VREG at VSS while the bias comes up, so no unit conducts and XA cannot drag the reference, and a start path in trim_array brings VBC to its level while HOLD is high.
- The logic holds HOLD high for a counted bias wait after reset release or after pd falls, then counts a ready wait before it raises ready (BIAS_WAIT_CYCLES and READY_WAIT_CYCLES in rtl/nunitsteer_ctrl.sv, set from the startup and powerdown runs).

The poweron bench runs that sequence at every corner, and the logic bench fails on any strobe before the stated cycle. The planted fault poweron_wait, a search that starts without waiting for ready, gave 14396 failed checks in tests/logic/run.sh on a patched copy, among them strobes from edge 17 after the release.
