* nunitsteer top level

.subckt nunitsteer VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SEARCH TRIAL PD
+ HOLD CMP_CLK CMP_OUT IREF VREF IOUTP IOUTN

* REGULATED REFERENCE
xtrim VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIAL PD HOLD VBP IBO VBC trim_array
xota VDD VSS XA XR VREG IBO PD HOLD regulating_ota
xarray VDD VBP VREG VBC XR XA CD0 CD1 CD2 CD3 CD4 CD5 CD6 CD7 CD8 CD9 CD10 CD11 CD12 CD13 CD14
+ CD15 CD16 CD17 CD18 unit_array

* WIRES BETWEEN THE BLOCKS
* The array's own wiring is in its extracted netlist. These are the routes that leave it, about
* 150 um of metal 2 from its bottom edge to the switch pairs and to the trim array. The CD lines run
* side by side, like the array's CD trunks, which extracted at about 0.36 fF/um (126 to 134 fF on
* 360 um), so each takes 55 fF.
cwvbp VBP VSS 30f
cwvbc VBC VSS 30f
cwcd0 CD0 VSS 55f
cwcd1 CD1 VSS 55f
cwcd2 CD2 VSS 55f
cwcd3 CD3 VSS 55f
cwcd4 CD4 VSS 55f
cwcd5 CD5 VSS 55f
cwcd6 CD6 VSS 55f
cwcd7 CD7 VSS 55f
cwcd8 CD8 VSS 55f
cwcd9 CD9 VSS 55f
cwcd10 CD10 VSS 55f
cwcd11 CD11 VSS 55f
cwcd12 CD12 VSS 55f
cwcd13 CD13 VSS 55f
cwcd14 CD14 VSS 55f
cwcd15 CD15 VSS 55f
cwcd16 CD16 VSS 55f
cwcd17 CD17 VSS 55f
cwcd18 CD18 VSS 55f

* OTA output to the reference cascode gate
cwvreg VREG VSS 20f

* LATCH CLOCK
* PD stops CLK at the pin, so nothing behind it switches in power-down. The gate closes while
* SEARCH or HOLD is high: through the search the latches stay transparent and the code static,
* and while the bias comes up no latch switches.
xclkpin PD CLK VSS VSS VDD VDD CLKG sky130_fd_sc_hd__and2b_1                 $ CLK and not PD
xlatchen SEARCH HOLD VSS VSS VDD VDD LATCH_EN sky130_fd_sc_hd__nor2_1        $ static enable, any drive
xclkin CLKG VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_4                 $ sharp edge into the gate cell
xclkgate CLKB LATCH_EN VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
xclktree GCLK VSS VSS VDD VDD LCLK sky130_fd_sc_hd__clkbuf_8               $ 19 latch clock inputs and the wire
cwlclk LCLK VSS 150f                                                       $ wire estimate across the segments

* DECODER
xdecoder VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14
+ S15 S16 S17 S18 thermometer_decoder

* SEGMENT LATCHES AND SWITCHES
xseg0 VDD VSS LCLK S0 CD0 IOUTP IOUTN latch_driver weight=16
xseg1 VDD VSS LCLK S1 CD1 IOUTP IOUTN latch_driver weight=16
xseg2 VDD VSS LCLK S2 CD2 IOUTP IOUTN latch_driver weight=16
xseg3 VDD VSS LCLK S3 CD3 IOUTP IOUTN latch_driver weight=16
xseg4 VDD VSS LCLK S4 CD4 IOUTP IOUTN latch_driver weight=16
xseg5 VDD VSS LCLK S5 CD5 IOUTP IOUTN latch_driver weight=16
xseg6 VDD VSS LCLK S6 CD6 IOUTP IOUTN latch_driver weight=16
xseg7 VDD VSS LCLK S7 CD7 IOUTP IOUTN latch_driver weight=16
xseg8 VDD VSS LCLK S8 CD8 IOUTP IOUTN latch_driver weight=16
xseg9 VDD VSS LCLK S9 CD9 IOUTP IOUTN latch_driver weight=16
xseg10 VDD VSS LCLK S10 CD10 IOUTP IOUTN latch_driver weight=16
xseg11 VDD VSS LCLK S11 CD11 IOUTP IOUTN latch_driver weight=16
xseg12 VDD VSS LCLK S12 CD12 IOUTP IOUTN latch_driver weight=16
xseg13 VDD VSS LCLK S13 CD13 IOUTP IOUTN latch_driver weight=16
xseg14 VDD VSS LCLK S14 CD14 IOUTP IOUTN latch_driver weight=16
xseg15 VDD VSS LCLK S15 CD15 IOUTP IOUTN latch_driver weight=1
xseg16 VDD VSS LCLK S16 CD16 IOUTP IOUTN latch_driver weight=2
xseg17 VDD VSS LCLK S17 CD17 IOUTP IOUTN latch_driver weight=4
xseg18 VDD VSS LCLK S18 CD18 IOUTP IOUTN latch_driver weight=8

* output bus runs past all 19 switch pairs
cwioutp IOUTP VSS 100f
cwioutn IOUTN VSS 100f

* FULL-SCALE COMPARATOR
xcmpclk CMP_CLK VSS VSS VDD VDD CMP_CLKB sky130_fd_sc_hd__buf_2               $ one comparator clock input
xcomparator VDD VSS CMP_CLKB IOUTP VREF CMP_OUT strongarm_comparator

.ends nunitsteer
