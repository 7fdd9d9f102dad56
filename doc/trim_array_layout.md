# trim_array layout

The trim array is drawn by layout/trim_array.py (`make layout`), which places the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt cells from Magic's device generator (one finger each, guard ring off, gate contact on top) and joins them with straps. It draws in build/layout/trim_array/ and copies the GDS to build/layout/trim_array.gds. `make layout-png` draws doc/trim_array_layout.png from the GDS. The configuration signoff/trim_array.toml judges the layout alone.

Every W=4 L=4 sink finger of the schematic, from the IREF diode to the binary cells, sits in one matrix of identical cells at a 5.7 um pitch. The gate switches, the control gates, the hold switch and the VBC start path are drawn in rows of their own above it.

## Rows

The block is a stack of rows, bottom to top. Each row has a tap rail under it, a channel of metal 2 tracks for the source and drain nets, the fingers, a second tap strip, and a channel of metal 2 tracks for the gate nets. Every terminal reaches its track on a metal 1 line with a via, and sources on VSS (or VDD in the PMOS row) run straight down to the rail.

| Row | Contents | Width |
|---|---|---|
| matrix, three rows | 75 slots of W=4 L=4 nfet_01v8: the 73 sink fingers and two dummies, plus a dummy at both ends of every row | 153 um |
| start path, two rows | the 32 W=4 L=4 fingers of the VBC start path sink (gate GS) | 91 um |
| switches | the NMOS of the PD, HOLD and TRIAL inverters and of the NOR gate, the NG line pass device and pull-down, and the pass device and pull-down of every cell gate | 59 um, centred over the matrix centre |
| logic | the PMOS of the inverters and the NOR gate, the start path's transmission-gate PMOS, the hold switch (eight lone W=9 L=0.25 fingers) and the eight copies of the VBC diode, in one n-well | 91 um |

The second tap strip of each row carries diffusion, contacts and local interconnect but no metal 1, so the gate lines cross it. It joins the rail through a metal 1 jumper at the row's left end. It keeps every diffusion within the 15 um of a tap that the latch-up rules require.

## Matrix

The map is seen from above. x is a dummy, 0 to 4 are the binary cells, h the half step, D the IREF diode and d its series stack, F the fixed part and f its series stack, O the IBO sink and C the IBC sink.

```
 x x F F D f f D F F O h 4 3 4 4 h D d F F D F O C C x
 x O D F F F d F F 3 4 2 0 1 0 2 4 3 F F d F F F D O x
 x C C O F D F F d D h 4 4 3 4 h F F F D f f D F F x x
```

The instance names, in the same order, are:

```
 DUMMY6 DUMMY1 MF24 MF22 MD7 MFS3 MFS2 MD3 MF8 MF4 MBO0 MH2 MT45 MT31 MT43 MT47 MH3 MD1 MDS2 MF10 MF12 MD5 MF18 MBO2 MBC1 MBC3 DUMMY7
 DUMMY4 MBO3 MD8 MF19 MF15 MF13 MDS1 MF5 MF1 MT32 MT40 MT20 MT0S0 MT10 MT0S1 MT21 MT41 MT33 MF2 MF6 MDS3 MF14 MF16 MF20 MD9 MBO4 DUMMY5
 DUMMY2 MBC2 MBC0 MBO1 MF17 MD4 MF11 MF9 MDS0 MD0 MH1 MT46 MT42 MT30 MT44 MH0 MF0 MF3 MF7 MD2 MFS0 MFS1 MD6 MF21 MF23 DUMMY0 DUMMY3
```

The slots pair up by point reflection about the centre cell, and the script hands the pairs out in order of distance from the centre (with 21 um between rows and 5.7 um between columns). Bit 1 is one finger and takes the centre cell. The pairs then go, nearest first, to bit 0, bit 2, bits 4, 3, 4, 4, 3 and 4, the half step twice, one odd pair, and then the fixed part, the IREF diode with its stack, the fixed part's stack, IBO and IBC as the table in the script lists them. The farthest pair holds two more dummies. A series stack puts its upper half in the first slot of each of its pairs and its lower half in the second, so the two fingers of bit 0 lie on both sides of bit 1 and the half step's four fingers on the four corners of the binary block.

## Matching

- Every sink finger is the same W=4 L=4 single-finger cell at the same pitch, and every row ends in a dummy (all terminals on VSS), so each active finger has the same neighbours.
- Each binary cell, the half step, the IREF diode (fingers and stack), the fixed part's stack and IBC have their centroid exactly on the centre cell, so linear gradients in both directions cancel in every cell's ratio to the diode.
- The fixed part (25 lone fingers) and IBO (5) have an odd count. Their odd fingers form the pair next to the half step, which leaves the fixed part's centroid 0.04 row and 0.12 column off the centre and IBO's 0.2 row and 0.6 column. Neither sets the DNL.
- The binary block lies within four columns of the centre, so a quadratic gradient mostly moves the binary block against the fixed part, which shifts full scale. It moves the binary cells against one another only by their small spread in distance from the centre.
- The gate switches are outside the matrix, in the switch row.

tests/test_trim_array_layout.py checks that the drawn devices are those of scripts/gen_trim_array.py and that these centroids hold.

## Straps

| Net | Layer | Route |
|---|---|---|
| source and drain nets (ITRIM, IREF, IBO, IBC, stack nodes, VBCS) | metal 2 | one track per net in the channel under each row, spanning its taps |
| gate nets (IREF, NG, GH, G0 to G4, GS, controls) | metal 2 | one track per net in the channel over each row |
| VSS, VDD | metal 1 | the tap rail under each row, with the top tap strip jumpered to it |
| ports and shared nets | metal 3 | trunks left of the rows, joined to each row's track with a via |
| G0 to G4, GH | metal 3 | trunks over the matrix centre, up to the switch row |

IREF and NG are the high-impedance nets. They take the trunks next to the rows with the VSS trunk beside them, away from the control trunks, and IREF takes the outer track of each channel and NG the next one in the gate channel, so that neither runs beside a control or cell gate line over a whole row. The cell gate lines come up over the matrix centre because they reach only the central columns. Routed to the left edge, they had about twice the wiring (see the note on extracted settling). Every port is labelled on its metal 3 trunk at the bottom edge.

## Figures

From `signoff run signoff/trim_array.toml -j 1` on 2026-12-26, 19:35 UTC (SIGNOFF PASS). DRC found no errors in either deck, and LVS matched 152 devices and 14 ports. The extracted block has 167 devices, because the eight fingers of the hold switch are drawn as lone devices and the eight dummies, which LVS drops, stay in the netlist.

| Figure | Value |
|---|---|
| area (trim_array.area_um2) | 22,795 um2, about 182 um x 125 um |
| wiring capacitance, all nets (trim_array.wiring_fF) | 1,609 fF |
| trim DNL, tt, 10 samples | 0.075 to 0.443 step |
| the same, ss_cold | 0.081 to 0.494 step |
| the same, ff_hot | 0.076 to 0.385 step |

The worst DNL is at code 16 in every high sample. The three highest values are one mismatch draw (sample 9) seen at the three corners. Thirty samples at tt (`signoff sim signoff/trim_array.toml trim_sweep -j 2 --corner tt --samples 30`) gave a mean of 0.15 step, a sigma of 0.07 step and a largest value of 0.443 step, from that same sample. The schematic with its own draws gave 0.034 to 0.358 step over the 30 runs of the row (`signoff sim signoff/trim_array.toml trim_sweep --schematic --samples 10`). The draws follow the device order of the netlist, so any change to the layout deals new draws to the fingers, and a row of 10 samples moves by a tenth of a step or more between layouts that match equally well.

The wiring of each net, summed over every capacitor that Magic extracted on it (build/signoff/trim_array/netlists/trim_array.spice), is:

| Net | fF | Net | fF | Net | fF |
|---|---|---|---|---|---|
| IREF | 172 | G0 | 19 | GH | 31 |
| NG | 184 | G1 | 16 | GS | 117 |
| ITRIM | 144 | G2 | 23 | VBCS | 144 |
| IBO | 58 | G3 | 34 | RELEASE | 46 |
| IBC | 83 | G4 | 51 | | |

The schematic carried no wire capacitors, so none were removed. The top level keeps its estimates on VBP (the ITRIM route, 30 fF) and VBC (the IBC route, 30 fF). The IBO route to the OTA had none and has none.

## Trim sweep bench

benches/trim_sweep.sp holds trim_array alone. IREF is 10 uA from the bench, TRIAL, PD and HOLD are low, and ITRIM is held through a zero-volt source at the level of a reference unit (pfet_01v8 W=5 L=6) carrying 1.961 uA. IBO and IBC feed copies of the diodes they bias. One source sweeps the code from 0 to 31 on operating points, and behavioural sources turn it into the five bits. The deck prints dnl_steps, the largest difference of a step from the endpoint line's step, in nominal steps of 1/64 of ITRIM at the reset code 13, with the worst code and the fitted step against the nominal. A run takes about 1.1 CPU seconds, and the whole configuration (DRC, LVS, extraction and 30 runs) 50 CPU seconds.
