# First DRC and LVS of unit_array

## What failed

The first build had 360 errors of met1.5 (metal 1 enclosure of mcon of 0.06 um on two adjacent edges) in both decks, one metal 1 spacing error, and an LVS mismatch on IBC, where the VBC diode's gate was a net of its own.

## Cause

The n-taps' metal 1 enclosed their contacts by 0.03 um on every side. The metal 1 that joins the VBC diode's gate to its drain stopped 0.08 um above the drain strip, which left the gate open and broke the spacing rule.

## Fix

The tap's metal 1 reaches 0.06 um past the contacts along the tap, and the diode's gate tie overlaps the drain strip.
