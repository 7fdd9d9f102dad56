# MIM compensation capacitor of regulating_ota

## What failed

The schematic's C_COMP was one cap_mim_m3_1 of 40 x 40 um, which the kit's generator can't draw because it stops at 30 um a side. A 2 x 2 array from the generator (nx 2, ny 2) failed LVS: the layout had two capacitors where the schematic had one, with one top plate and one bottom plate left on nets of their own. After the capacitor was moved beside the output stage, DRC gave one met3.6 error (metal 3 area under 0.24 um2) in both decks.

## Cause

The array's own joins did not reach every plate of a 2 x 2 array. The via stack that brings OUT from metal 2 up to the top plates had a metal 3 pad of 0.4 x 0.4 um.

## Fix

C_COMP is now four cells of 20 x 20 um (W=20 L=20 MF=4), 1600 um2 as before. The layout places four single cells from the generator on one metal 3 plate, which is the bottom plate on VSS, and joins the top plates on metal 4. The pads of the via3 helper in layout/drawing.py are 0.5 x 0.5 um. The four cells have twice the perimeter of one square, which by the generator's figures (2 fF/um2 and 0.19 fF/um) gives 3.26 pF against 3.23 pF, about 1 % more.
