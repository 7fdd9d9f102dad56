# CD wiring load of the drawn array

## What failed

The first extraction gave 150 to 190 fF of wiring on each unary CD net, against the 60 fF that the schematic carried, and 1.6 pF on VBP against 400 fF.

## Cause

Each segment's X and CD trunks run on metal 3 over its columns for the height of the matrix to reach the channel at the bottom edge. The four trunks of a column sat on neighbouring tracks 0.4 um apart, so each CD trunk coupled to the X trunks beside it (61 fF to its own X and 53 fF to the next segment's on CD0). On VBP the gate line of every row adds to the 60 pF of gate area.

## Fix

The trunks of a column are spread over its ten track positions, 1.8 um apart in the unary columns, which brought the unary CD nets to 126 to 134 fF (169 fF on CD14, which shares the crowded centre column). The rest comes from the trunk length and from the CD tab that crosses its cell's cascode, so a lower figure needs a second exit edge or a shorter channel. The extracted values replace the estimates in the settle budget, and doc/unit_array_layout.md lists them. VBP's wiring is under 3 % of its gate load and is recorded only.
