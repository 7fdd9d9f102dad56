* nunitsteer model parameters: the regulated reference, the array and the switch pairs into the loads
* measure/model_bench.py includes this after the corner's header and the blocks' netlists.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* REFERENCE AND ARRAY, joined as in the top
xtrim vdd vss iref trim0 trim1 trim2 trim3 trim4 trial pd hold vbp ibo vbc trim_array
xota vdd vss xa xr vreg ibo pd hold regulating_ota
xarray vdd vbp vreg vbc xr xa ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 ca11 ca12 ca13 ca14
+ ca15 ca16 ca17 ca18 unit_array
cwvbp vbp vss 30f
cwvbc vbc vss 30f

* SEGMENT CURRENTS: each CD line through a zero-volt source
vcd0 ca0 cd0 0
vcd1 ca1 cd1 0
vcd2 ca2 cd2 0
vcd3 ca3 cd3 0
vcd4 ca4 cd4 0
vcd5 ca5 cd5 0
vcd6 ca6 cd6 0
vcd7 ca7 cd7 0
vcd8 ca8 cd8 0
vcd9 ca9 cd9 0
vcd10 ca10 cd10 0
vcd11 ca11 cd11 0
vcd12 ca12 cd12 0
vcd13 ca13 cd13 0
vcd14 ca14 cd14 0
vcd15 ca15 cd15 0
vcd16 ca16 cd16 0
vcd17 ca17 cd17 0
vcd18 ca18 cd18 0

* SWITCH PAIRS: CLK low, so every latch is transparent and follows its data line. Segment 7, whose
* cascode node the regulation follows, has a line of its own.
vdatabit databit 0 1
vcentrebit centrebit 0 1
bdata data 0 v = {vdd} * v(databit)
bcentre centre 0 v = {vdd} * v(centrebit)
xclk vss clk vdd vss drive
xseg0 vdd vss clk data cd0 ioutp ioutn latch_driver weight=16
xseg1 vdd vss clk data cd1 ioutp ioutn latch_driver weight=16
xseg2 vdd vss clk data cd2 ioutp ioutn latch_driver weight=16
xseg3 vdd vss clk data cd3 ioutp ioutn latch_driver weight=16
xseg4 vdd vss clk data cd4 ioutp ioutn latch_driver weight=16
xseg5 vdd vss clk data cd5 ioutp ioutn latch_driver weight=16
xseg6 vdd vss clk data cd6 ioutp ioutn latch_driver weight=16
xseg7 vdd vss clk centre cd7 ioutp ioutn latch_driver weight=16
xseg8 vdd vss clk data cd8 ioutp ioutn latch_driver weight=16
xseg9 vdd vss clk data cd9 ioutp ioutn latch_driver weight=16
xseg10 vdd vss clk data cd10 ioutp ioutn latch_driver weight=16
xseg11 vdd vss clk data cd11 ioutp ioutn latch_driver weight=16
xseg12 vdd vss clk data cd12 ioutp ioutn latch_driver weight=16
xseg13 vdd vss clk data cd13 ioutp ioutn latch_driver weight=16
xseg14 vdd vss clk data cd14 ioutp ioutn latch_driver weight=16
xseg15 vdd vss clk data cd15 ioutp ioutn latch_driver weight=1
xseg16 vdd vss clk data cd16 ioutp ioutn latch_driver weight=2
xseg17 vdd vss clk data cd17 ioutp ioutn latch_driver weight=4
xseg18 vdd vss clk data cd18 ioutp ioutn latch_driver weight=8
cwioutp ioutp vss 100f
cwioutn ioutn vss 100f

* LOADS: the IOUTP load returns to a source, so the output level can move with every current held
xloadp ioutp loadp output_load
xloadn ioutn vss output_load
vloadp loadp 0 0
iacp 0 ioutp dc 0 ac 0
iacn 0 ioutn dc 0 ac 0

* UNTRIMMED CODE
xcontrols trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out cmp_load vdd vss untrimmed_controls
vcmpout cmp_out 0 0

.save v(ioutp) v(ioutn) v(loadp) i(vcd0) i(vcd1) i(vcd2) i(vcd3) i(vcd4) i(vcd5) i(vcd6) i(vcd7) i(vcd8)
+ i(vcd9) i(vcd10) i(vcd11) i(vcd12) i(vcd13) i(vcd14) i(vcd15) i(vcd16) i(vcd17) i(vcd18)
+ v(cd0) v(cd1) v(cd2) v(cd3) v(cd4) v(cd5) v(cd6) v(cd7) v(cd8) v(cd9) v(cd10) v(cd11) v(cd12) v(cd13)
+ v(cd14) v(cd15) v(cd16) v(cd17) v(cd18)

.control
* every segment on IOUTP at two output levels
op
write level_high.raw
alter vloadp dc = -0.5
op
write level_low.raw
alter vloadp dc = 0

* load capacitance of IOUTP, from its admittance at 10 MHz
alter @iacp[acmag] = 1
ac lin 1 10meg 10meg
write admittance_p.raw
alter @iacp[acmag] = 0

* the same with segment 7 on IOUTN, so the regulation no longer follows a node that moves with IOUTP
alter vcentrebit dc = 0
op
write centre_n_high.raw
alter vloadp dc = -0.5
op
write centre_n_low.raw
alter vloadp dc = 0

* every segment on IOUTN
alter vdatabit dc = 0
op
write level_n.raw
alter @iacn[acmag] = 1
ac lin 1 10meg 10meg
write admittance_n.raw
.endc
