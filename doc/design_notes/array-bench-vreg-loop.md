# VREG steps in the array bench

## What failed

The first array bench kept its step count and VREG level in `let` vectors across the operating points of its VREG search, and ngspice stopped with "&step: no such variable".

## Cause

Each `op` opens a new plot, and vectors made with `let` stay in the plot where they were made. `step` is also an ngspice command name.

## Fix

The loop keeps the level and the count in shell variables (`set`) and runs over a fixed list of at most eight trials, as the dc bench does for its trim search.
