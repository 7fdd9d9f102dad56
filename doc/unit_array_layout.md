# unit_array layout

The array is drawn by layout/unit_array.py (`make layout`), which places the kit's pfet_01v8 and pfet_01v8_lvt cells from Magic's device generator (guard ring off) and joins them with regular straps. It draws in build/layout/unit_array/ and copies the GDS to build/layout/unit_array.gds. `make layout-png` draws doc/unit_array_layout.png from the GDS. The configuration signoff/unit_array.toml judges the layout alone.

## Cells

Every cell is 7.6 um wide and 16.88 um high and holds one unit source (pfet_01v8 W=5 L=6, gate contact on top) above one cascode unit (pfet_01v8_lvt W=10 L=2.5, gate contact at the bottom). The source's drain and the cascode's source meet on metal 1 between the two devices, and that node is the segment's X. Each cell has its own n-tap.

| Cell | Used for | Connections |
|---|---|---|
| ua_seg | the 255 segment units | gate vias to VBP and VBC, X and CD taps to the column trunks |
| ua_ref | the 16 reference units, centre row | gate vias to VBP and VREG, X on the XR line, cascode drain on the VBP line, n-tap on XR |
| ua_dummy | the ring and the spare | every terminal tied to VDD in the cell, so the gate lines pass over with no contact |
| ua_dummy_ref | the two ring cells of the centre row | as ua_dummy, with the tap moved clear of the XR well |

The reference row is 19.48 um high. Its cascodes sit in an n-well strip on XR, with 1.27 um of well spacing above, below and at both ends. Every other device shares the n-well on VDD.

## Matrix

The map is seen from above, with the bottom edge (where the CD nets leave) at the bottom. D is a dummy, R a reference unit, sp the spare, and a number the segment (15 to 18 are bits 0 to 3).

```
 D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D
 D 11  6  2  0  3  7 10 14 14 10  7  3  0  2  6 11  D
 D 13  8  4  1  5  9 12 18 18 12  9  5  1  4  8 13  D
 D 13  8  4  1  5  9 12 17 17 12  9  5  1  4  8 13  D
 D 11  6  2  0  3  7 10 14 14 10  7  3  0  2  6 11  D
 D 13  8  4  1  5  9 12 18 18 12  9  5  1  4  8 13  D
 D 11  6  2  0  3  7 10 14 14 10  7  3  0  2  6 11  D
 D 11  6  2  0  3  7 10 14 14 10  7  3  0  2  6 11  D
 D 13  8  4  1  5  9 12 16 15 12  9  5  1  4  8 13  D
 D  R  R  R  R  R  R  R  R  R  R  R  R  R  R  R  R  D
 D 13  8  4  1  5  9 12 sp 16 12  9  5  1  4  8 13  D
 D 11  6  2  0  3  7 10 14 14 10  7  3  0  2  6 11  D
 D 11  6  2  0  3  7 10 14 14 10  7  3  0  2  6 11  D
 D 13  8  4  1  5  9 12 18 18 12  9  5  1  4  8 13  D
 D 11  6  2  0  3  7 10 14 14 10  7  3  0  2  6 11  D
 D 13  8  4  1  5  9 12 17 17 12  9  5  1  4  8 13  D
 D 13  8  4  1  5  9 12 18 18 12  9  5  1  4  8 13  D
 D 11  6  2  0  3  7 10 14 14 10  7  3  0  2  6 11  D
 D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D
```

Each quadrant column holds two segments in four rows each. Counted from the outer edge, one takes rows 0, 3, 5 and 6 and the other rows 1, 2, 4 and 7, which gives both the same mean distance and the same mean square distance from the centre row. Every placement is mirrored about both centre lines, so each segment's centroid is the matrix centre. The column next to the vertical centre line shares its second slot among bit 3 (two rows), bit 2 (one row) and the corner cells next to the centre, which hold bit 1 on one diagonal and bit 0 with the spare on the other.

## Unary order

The decoder turns on S0 to S14 in that order. The quadrant column of each unary segment (0 at the outer edge, 7 next to the centre line) is:

| Segment | S0 | S1 | S2 | S3 | S4 | S5 | S6 | S7 | S8 | S9 | S10 | S11 | S12 | S13 | S14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Quadrant column | 3 | 3 | 2 | 4 | 2 | 4 | 1 | 5 | 1 | 5 | 6 | 0 | 6 | 0 | 7 |

Linear gradients cancel in every segment, but a quadratic gradient across the columns leaves each column with an error in proportion to its squared distance from the centre line. The script picks, segment by segment, the column that brings the running sum of these errors closest to the end-point line. The running error then alternates in sign and never builds up over several segments. The two slots of a column match in the vertical direction, so only the horizontal quadratic term sets the order.

## Straps

| Net | Layer | Route |
|---|---|---|
| VBP, VBC (IBC) | metal 2 | one line along every active row, a via to each active gate, joined at both edges by metal 3 straps over the dummy columns |
| VDD | metal 2 | one line along every row, joined by metal 3 straps at both edges |
| VREG, XR | metal 2 | along the reference row, labelled at the left edge |
| X, CD | metal 3 | a vertical trunk over each column that holds the segment, spread over ten track positions in the column |
| X, CD between columns | metal 2 | one line per net in a 30.5 um channel along the bottom edge |

A column's trunks are spread over its track positions, because the side coupling between neighbouring trunks set most of the CD load. Each CD net leaves at the bottom edge on the trunk of its left column, where its port is labelled. XA is labelled on the X7 line of the channel. The VBC diode (pfet_01v8_lvt W=1.5 L=4) sits above the top left corner, in the VDD n-well.

## Figures

From `signoff run signoff/unit_array.toml` on 2026-12-25, 17:42 UTC (SIGNOFF PASS). DRC found no errors in either deck, and LVS matched 293 devices and 25 ports.

| Figure | Value |
|---|---|
| area | 136.8 um x 358.3 um, 49,025 um2 (limit 60,000 um2) |
| wiring capacitance, all nets | 10,242 fF |
| INL of the summed segment currents, tt, 10 samples | 0.064 to 0.166 LSB |
| the same, ss_cold | 0.072 to 0.187 LSB |
| the same, ff_hot | 0.058 to 0.150 LSB |

The wiring capacitance of each net, summed over every capacitor that Magic extracted on it (build/signoff/unit_array/netlists/unit_array.spice), is:

| Net | fF | Net | fF | Net | fF |
|---|---|---|---|---|---|
| CD0 | 131 | CD7 | 129 | CD14 | 169 |
| CD1 | 131 | CD8 | 132 | CD15 | 45 |
| CD2 | 134 | CD9 | 127 | CD16 | 79 |
| CD3 | 131 | CD10 | 128 | CD17 | 127 |
| CD4 | 132 | CD11 | 134 | CD18 | 131 |
| CD5 | 130 | CD12 | 126 | VBP | 1651 |
| CD6 | 134 | CD13 | 127 | IBC (VBC) | 1354 |

Every CD net except CD15 is over the 60 fF that the schematic carried, and VBP is over its 400 fF. Those estimates are replaced by these values in the settle budget. On VBP the wiring adds under 3 % to the 60 pF of gate load. The trunks run the height of the matrix to reach the bottom edge, and the CD tabs cross their cell's cascode, which together set the floor of about 130 fF for a unary segment.

Beyond the array's edge, the top level carries a wire estimate on each CD line for its route to the switch pair, about 150 um of metal 2. That estimate was 20 fF, the capacitance of a lone line. The routes run side by side, as the array's CD trunks do, and those trunks extracted at about 0.36 fF/um (126 to 134 fF on some 360 um), so the estimate is now 55 fF a line, and a unary CD node carries about 185 fF of wiring before its switch pair. The settle bench, all four drawn blocks extracted and no mismatch (`signoff sim`, 2026-12-26 from 20:11 UTC), read:

| Corner | settling_ns with 20 fF | with 55 fF | limit |
|---|---|---|---|
| tt | 15.95 | 16.25 | 40 |
| ss_cold | 19.68 | 19.88 | 40 |
| ff_hot | 13.85 | 14.45 | 40 |

The 35 fF more on each CD line lengthens the step by 0.2 ns to 0.6 ns, and the settle budget of 18.5 ns at ss_cold (output pole and driver delay) stays 20 ns inside the 40 ns limit with the measured 19.88 ns.

## Array bench

benches/array.sp holds unit_array alone. It pulls 31.37 uA out of VBP, sinks 4 uA from IBC, and holds each CD at the source of a kit on-switch replica (pfet_01v8_lvt of the segment's weight, gate at 0 V, drain at 0.5 V, carrying the segment's nominal current), which gives 0.89 V at tt, 1.01 V at ss_cold and 0.77 V at ff_hot. VREG is stepped on operating points by XR - XA, as a tester would, until XR sits within 20 uV of XA, which takes two steps. measure/array_post.py sums the 19 segment currents by code in the decoder's order and prints inl_lsb, dnl_lsb and each segment in LSB.
