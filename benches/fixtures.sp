* nunitsteer bench fixtures

* OUTPUT LOAD: 1 kohm res_high_po and 2 pF MIM
.subckt output_load out vss
xr out vss vss sky130_fd_pr__res_high_po_5p73 l=16.5
xc out vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends output_load

* DIGITAL INPUT: a kit buffer gives every logic input real edges
.subckt drive in out vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends drive

* 0.5 V REFERENCE through 1 kohm
.subckt reference_source vref vss
vsource source vss 0.5
xr source vref vss sky130_fd_pr__res_high_po_5p73 l=16.5
xc vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends reference_source

* UNTRIMMED CONTROLS: trim code 13, SEARCH and TRIAL low, bias running, comparator idle, its output loaded
.subckt untrimmed_controls trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out cmp_load vdd vss
xt0 vdd trim0 vdd vss drive
xt1 vss trim1 vdd vss drive
xt2 vdd trim2 vdd vss drive
xt3 vdd trim3 vdd vss drive
xt4 vss trim4 vdd vss drive
xsearch vss search vdd vss drive
xtrial vss trial vdd vss drive
xpd vss pd vdd vss drive
xhold vss hold vdd vss drive
xcmpclk vss cmp_clk vdd vss drive
xcmpout cmp_out cmp_load vdd vss drive
.ends untrimmed_controls

* STATIC FULL SCALE: CLK low, so the latches are transparent, and code 255
.subckt full_scale_code clk d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
xclk vss clk vdd vss drive
xd0 vdd d0 vdd vss drive
xd1 vdd d1 vdd vss drive
xd2 vdd d2 vdd vss drive
xd3 vdd d3 vdd vss drive
xd4 vdd d4 vdd vss drive
xd5 vdd d5 vdd vss drive
xd6 vdd d6 vdd vss drive
xd7 vdd d7 vdd vss drive
.ends full_scale_code
