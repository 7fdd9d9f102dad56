* nunitsteer model parameters: full scale at every trim code
* measure/model_bench.py includes this with the parameters cd0..cd18, the level of each CD line that the
* switch pairs gave in the block run at the untrimmed code. The lines are held there through zero-impedance
* sources in place of the switch pairs, because a DC sweep through the segment latches falls back to gmin
* stepping at every point.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* REFERENCE AND ARRAY, joined as in the top
xtrim vdd vss iref trim0 trim1 trim2 trim3 trim4 trial pd hold vbp ibo vbc trim_array
xota vdd vss xa xr vreg ibo pd hold regulating_ota
xarray vdd vbp vreg vbc xr xa ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 ca11 ca12 ca13 ca14
+ ca15 ca16 ca17 ca18 unit_array

* CD LINES HELD
vcd0 ca0 0 {cd0}
vcd1 ca1 0 {cd1}
vcd2 ca2 0 {cd2}
vcd3 ca3 0 {cd3}
vcd4 ca4 0 {cd4}
vcd5 ca5 0 {cd5}
vcd6 ca6 0 {cd6}
vcd7 ca7 0 {cd7}
vcd8 ca8 0 {cd8}
vcd9 ca9 0 {cd9}
vcd10 ca10 0 {cd10}
vcd11 ca11 0 {cd11}
vcd12 ca12 0 {cd12}
vcd13 ca13 0 {cd13}
vcd14 ca14 0 {cd14}
vcd15 ca15 0 {cd15}
vcd16 ca16 0 {cd16}
vcd17 ca17 0 {cd17}
vcd18 ca18 0 {cd18}

* TRIM CODE AND TRIAL from one swept level: bits 0 to 4 are TRIM, bit 5 is TRIAL
vcode code 0 10
btrim0 trim0 0 v = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
btrim1 trim1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
btrim2 trim2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
btrim3 trim3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
btrim4 trim4 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
btrial trial 0 v = {vdd} * floor(v(code) / 32 + 0.01)
vpd pd 0 0
vhold hold 0 0

.save i(vcd0) i(vcd1) i(vcd2) i(vcd3) i(vcd4) i(vcd5) i(vcd6) i(vcd7) i(vcd8) i(vcd9)
+ i(vcd10) i(vcd11) i(vcd12) i(vcd13) i(vcd14) i(vcd15) i(vcd16) i(vcd17) i(vcd18)

.control
dc vcode 0 31 1
write trim_codes.raw

* the half step: TRIAL high at the untrimmed code 13
alter vcode dc = 45
op
write trial.raw
.endc
