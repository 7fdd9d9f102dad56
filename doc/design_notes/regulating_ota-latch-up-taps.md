# Latch-up taps in the regulating_ota rows

## What failed

The first DRC of layout/regulating_ota.py in Magic's full rules gave 26 errors of LU.3 (P-diff distance to N-tap must be under 15 um) on the PMOS rows and 12 of LU.2 (the same for N-diff and P-tap) on the NMOS rows. KLayout's deck passed the same layout.

## Cause

Each row had a tap at both ends only. The top-source and IBO rows hold fingers of L=20 um, so most of their diffusion lay 20 to 60 um from a tap, and the middle of the tail mirror row lay about 25 um from either end.

## Fix

The script adds a tap wherever two taps in a row would be more than 26 um apart, which keeps every diffusion within 13 um of one. The L=20 rows now have a tap between every pair of fingers. The input and sink quads place their taps by hand at the ends and at the centre of the quad (and beside each dummy in the sink row), so both halves of a quad see the same neighbours.
