# Latch-up taps of the drawn trim array

## What failed

The first layout of trim_array passed LVS but failed DRC in Magic's deck with 54 errors of LU.2 (N-diff distance to P-tap must be under 15 um) in the switch row and 16 of LU.3 (P-diff distance to N-tap must be under 15 um) in the logic row. KLayout's deck found nothing.

## Cause

Each row had one tap rail, below its source and drain channel. The switch row's channel holds 22 tracks at 0.6 um, so its devices sat about 15 um above the rail, and the W=9 fingers of the hold switch reached further than that above the n-tap in the logic row.

## Fix

Every row now has a second tap strip between its fingers and its gate channel. The strip carries diffusion, contacts and local interconnect but no metal 1, so the gate lines cross it on metal 1, and it joins the rail through a metal 1 jumper at the row's left end. Both decks then report no errors (`signoff run signoff/trim_array.toml --only drc,lvs`, 2026-12-26).
