# Power bench with the logic in kit cells over its run time

## What failed

The power bench with the routed control logic in kit cells in place of d_cosim took 5.8 minutes on one thread at tt, against a budget of 3 minutes a run.

## Cause

The logic is 153 kit cells with 1740 transistors, about as many as the rest of the DAC, and the device evaluations take three quarters of the analysis time. The run took 6031 time points at 57 ms each, where the d_cosim deck took 9120 at 21 ms. Looser tolerances did not bring it within the budget:

| Deck | Tolerances | Time points | Run, one thread | power_mw | logic_power_mw |
|---|---|---|---|---|---|
| logic in d_cosim, every node saved | project's | 9120 | 3.3 min | 1.0372 (no logic) | |
| logic in kit cells | project's | 6031 | 5.8 min | 1.0619 | 0.0239 |
| logic in kit cells | reltol 3e-3, 50 ns largest step | 4320 | 4.3 min | 1.0635 | 0.0231 |
| logic in kit cells | reltol 5e-3, 50 ns largest step | 3877 | 4.0 min | 1.0627 | 0.0238 |

The two runs with looser tolerances ran side by side.

## Fix

- CI's power bench keeps the logic in d_cosim and adds the routed logic's typical power from the flow (build/flow/logic_power.sp, written from OpenROAD's report_power at the tt Liberty with the extracted parasitics and activity 0.5 on the code inputs).
- The bench saves only v(vdd) and i(vdd). The run then took 2.6 minutes on one thread and printed power_mw = 1.0798 (1.0372 mW for the DAC and 0.0427 mW for the logic).
- The deck with the logic in kit cells runs outside CI (`make power_cells`), and doc/records.md keeps its figures. The flow's figure for the logic is 0.019 mW above the transistors' figure.
