# First DRC of strongarm_comparator

## What failed

LVS matched on the first build, but DRC failed in both decks:

- capm.2b (KLayout): the two MIM bottom plates on INN were 1.0 um apart, under the 1.2 um rule.
- capm.11 (Magic): each MIM was 1.0 um from the other plate's metal 3, under 1.34 um.
- met3.3c (Magic): the VSS bar reached 0.1 um past the left edge of the plates into the gap between them, a notch next to large metal 3.
- LU.3 (Magic): the middle fingers of the input pair were more than 15 um from an n-tap, because the only well taps sat at the ends of the pair row.

Once the NMOS row had spread out to clear the PMOS drops (see strongarm_comparator-track-coupling.md), LU.2 failed the same way for the NMOS devices, which were more than 15 um from a p-tap.

## Fix

- The plates are now 1.4 um apart.
- The VSS bar now ends on the plates' left edge.
- A well tap sits on the pair's axis, between the two halves of the ABBA BAAB row.
- Each side of the NMOS row has a p-tap between the NOR pull-downs and the reset switches, and there is one more between MCN and MON.
