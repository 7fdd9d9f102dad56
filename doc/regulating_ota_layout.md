# regulating_ota layout

The OTA is drawn by layout/regulating_ota.py (`make layout`), which places the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and cap_mim_m3_1 cells from Magic's device generator (guard ring off) and joins them with straps. A first Magic pass draws each device kind once and the script reads back its contacts, so the second pass can put every strap on them. The script draws in build/layout/regulating_ota/ and copies the GDS to build/layout/regulating_ota.gds. `make layout-png` draws doc/regulating_ota_layout.png from the GDS. The configuration signoff/regulating_ota.toml judges the layout alone.

## Rows and channels

Every device is split into single fingers of the schematic's finger size, and LVS merges the parallel fingers back into the schematic's devices. The fingers stand in nine rows, five NMOS rows at the bottom and four PMOS rows in one n-well on VDD above them. Every gate contact faces up and every source and drain contact faces down, so each row sends its gates into the channel above it and its sources and drains into the channel below it. A channel holds one metal 2 track per net, with the gate tracks of the row below under the source and drain tracks of the row above, so the metal 1 stubs of the two rows never meet. A net that has more than one track, and every port, also has a metal 3 trunk on the west side of the rows, where its tracks end on a via.

Taps sit at the ends of each row and wherever two taps would stand more than 26 um apart, which keeps every diffusion within 13 um of a tap for the latch-up rules. The PMOS rows have n-taps on VDD and the NMOS rows p-taps on VSS, and VSS is the only net that taps the substrate.

## Placement

The map is seen from above, top row first. T is a tap, D a dummy with every terminal on VSS, C a cell of C_COMP, and each name is one finger of that device without its M_ prefix. The 18 trunks lie west of the rows, and C_COMP lies east of the NMOS rows N2 to N5.

```
P4  T BIAS T BIAS T BIAS T TAILREF T CASNREF T
P3  T TOPN T TOPP T TOPN T TOPP T TOPN T BIAS T
P2  T TOPP T TOPN T TOPP T TOPN T TOPP T BIAS T
P1  T CASP CASN  CASPBIAS PDINVP PDIBO PDVCP T
N5  T CASMIRROR CASOUT CASMIRROR CASOUT  PDINVN PDNBIAS PDVCN PDMIRROR HOLD T    C C
N4  T D T SINKP SINKN T SINKN SINKP T D T CASNBIAS T                           C C
N3  T CASPSINK TAIL TAIL TAIL T NBIAS TAIL TAIL TAIL T TAIL T                  C C
N2  T D INN INP T INP INN D T                                                  C C
N1  T D INP INN T INN INP D T
```

| Device | Fingers (W x L, um) | Row |
|---|---|---|
| M_INP, M_INN | 4 of 10 x 5 each | N1 and N2 |
| input dummies | 4 of 10 x 5 | N1 and N2 ends |
| M_TAIL, M_NBIAS, M_CASPSINK | 7, 1 and 1 of 2 x 4 | N3 |
| M_SINKP, M_SINKN | 2 of 3 x 9 each | N4 |
| sink dummies | 2 of 3 x 9 | N4 ends |
| M_CASNBIAS | 1 x 12 | N4 |
| M_CASMIRROR, M_CASOUT (LVT) | 2 of 1 x 1 each | N5 |
| M_PDINVN, M_PDNBIAS, M_PDVCN, M_PDMIRROR, M_HOLD | 0.42 x 0.5, M_HOLD 2 x 0.5 | N5 |
| M_CASP, M_CASN (LVT) | 4 x 1 | P1 |
| M_CASPBIAS, M_PDINVP, M_PDIBO, M_PDVCP | 3 x 1, 1 x 0.5, 0.42 x 0.5 | P1 |
| M_TOPP, M_TOPN (LVT) | 5 of 6 x 20 each | P2 and P3 |
| M_BIAS (LVT) | 5 of 6 x 20 | P2, P3 and P4 |
| M_TAILREF, M_CASNREF (LVT) | 5 x 20 | P4 |
| C_COMP | 4 of 20 x 20 | east of N2 to N5 |

Where the threshold implant changes within a row, the gap between fingers grows from 1 um to 2 um.

## Matching

- The input pair is a common-centroid quad over two rows. N1 reads INP INN INN INP and N2 reads INN INP INP INN, so both devices have their centroid at the centre of the quad in both axes, and a dummy closes each row end. The two halves of each row are mirrored, so the current runs the same way in both devices.
- The folding sinks form the quad SINKP SINKN SINKN SINKP in N4 with a dummy at each end. The sinks' finger is 3 x 9 um, half the schematic's 6 x 9, because a quad needs two fingers of each device.
- The NMOS cascodes of the mirror are interdigitated as CASMIRROR CASOUT CASMIRROR CASOUT.
- The top sources alternate in a checkerboard over P2 and P3 (three TOPP and two TOPN in P2, the reverse in P3), with one IBO diode finger at the east end of each row.
- C_COMP sits east of the output stage's rows, and its top plates join OUT at the east end of the channel under N5, just past M_HOLD. The four cells share one metal 3 bottom plate on VSS, the quiet side, which runs to the VSS trunk along the south edge. The top plates are joined on metal 4.

## Ports

Every port is labelled on its metal 3 trunk, in the schematic's order.

| Port | Trunk | Reaches |
|---|---|---|
| VDD | 1st from the rows | the PMOS sources and the n-taps |
| VSS | 2nd | the NMOS sources, the p-taps, the dummies and the bottom plate of C_COMP |
| INP, INN | 3rd, 4th | the input quad's gates in the channels over N1 and N2 |
| OUT | 5th | M_CASN, M_CASOUT, M_HOLD and the top plates of C_COMP |
| IBO | 6th | the IBO diode and every gate on IBO |
| PD, HOLD | 7th, 8th | the power-down and hold switches |

## Figures

From `signoff run signoff/regulating_ota.toml -j 2` on 2026-12-26, 19:31 UTC (SIGNOFF PASS, 65 CPU-seconds). DRC found no errors in either deck, and LVS matched both cells (the OTA, and the drawn unit array that the loop bench holds).

| Figure | Value |
|---|---|
| area (regulating_ota.area_um2) | 160.9 um x 103.9 um, 16,722 um2, C_COMP 45.7 um x 43.2 um of it |
| wiring capacitance, all nets (regulating_ota.wiring_fF) | 1,365 fF |
| phase margin of the loop, tt | 62.9 deg |
| the same, ss_cold | 65.3 deg |
| the same, ff_hot | 60.7 deg |

The wiring capacitance of each net, summed over every capacitor that Magic extracted on it (build/signoff/regulating_ota/netlists/regulating_ota.spice), is below. Most of VDD and VSS is the n-well's junction to the substrate.

| Net | fF | Net | fF | Net | fF |
|---|---|---|---|---|---|
| VSS | 1010 | NBIAS | 56 | SINKP | 20 |
| VDD | 854 | TAIL | 41 | PDB | 19 |
| IBO | 197 | MIRROR | 40 | SINKN | 17 |
| OUT | 176 | INP (XA) | 28 | PD | 12 |
| FOLDP | 78 | INN (XR) | 28 | HOLD | 5 |
| FOLDN | 72 | VCP | 20 | | |
| VCN | 59 | | | | |

The schematic carried 10 fF on FOLDP, FOLDN and MIRROR and 20 fF on OUT. FOLDP and FOLDN are the largest of these because each reaches five channels (the input rows, the cascode row and both top-source rows) through its trunk. Their extra load moves the folding pole down, which costs about 2.4 degrees of phase margin at tt (doc/design_notes/regulating_ota-extracted-figures.md). The 20 fF of the route from OUT to the reference cascode's gate now stands at the top level and in the loop and regulating_ota benches.

## Loop bench

The row runs the loop bench of the DAC (benches/loop.sp) through the command measure/ota_loop_bench.py. signoff supplies the extracted OTA and unit array, and the command adds the schematics of trim_array and latch_driver, which are not drawn yet, with their .subckt lines restored, so that those two blocks stand in the deck without being judged as the block under test. The unit array is listed as a cell for its extracted wiring on XR and XA, so its DRC, LVS and extraction run again in this configuration.
