# unit_array layout merged with its previous build

## What failed

After the trunk positions in each column were changed, LVS reported the CD ports of the two segments that share a column as shorted (CD0 with CD1, CD2 with CD4 and so on). The new script's own geometry had no such contact.

## Cause

Magic's `load` reads a cell from disk when its .mag file exists, and the script then painted the new trunks into the old cell. The layout held both the old and the new trunk positions, and a tab of one segment met the old trunk of its neighbour.

## Fix

layout/unit_array.py empties its own folder, build/layout/unit_array, before it starts Magic, so every build draws from empty cells.
