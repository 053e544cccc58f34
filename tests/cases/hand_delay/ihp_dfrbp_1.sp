* sg13g2_dfrbp_1 CLK->Q, 0.0576 ns clock slew, 0.0519 pF on Q
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.option noinit nomod

.param supply=1.2

* clock edge from the Liberty slew: derate 1, measured between 20 % and 80 %
.param clock_ramp={0.0576n * 1.0 / (0.8 - 0.2)}
.param edge_1=2n clock_fall=4n data_fall=5n edge_2=7n

* supplies and stimulus
vsupply vdd 0 {supply}
vreset reset_b 0 pwl(0 0 0.5n 0 0.55n {supply})
vdata d 0 pwl(0 {supply} {data_fall} {supply} {data_fall + 50p} 0)
vclock clk 0 pwl(0 0 {edge_1} 0 {edge_1 + clock_ramp} {supply}
+ {clock_fall} {supply} {clock_fall + clock_ramp} 0
+ {edge_2} 0 {edge_2 + clock_ramp} {supply})

* flop, port order Q Q_N CLK D RESET_B VDD VSS
xflop q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1
cq q 0 51.9f
* Q_N stays unloaded unless the test asks for a load
cqn q_n 0 @QN_LOAD@

.control
tran 1p 9n 0 1p

* Q rises on the first edge, falls on the second
meas tran cell_rise trig v(clk) val=0.6 td=1n rise=1 targ v(q) val=0.6 td=1n rise=1
meas tran cell_fall trig v(clk) val=0.6 td=6n rise=1 targ v(q) val=0.6 td=6n fall=1

* 20 % to 80 % of 1.2 V
meas tran rise_transition trig v(q) val=0.24 td=1n rise=1 targ v(q) val=0.96 td=1n rise=1
meas tran fall_transition trig v(q) val=0.96 td=6n fall=1 targ v(q) val=0.24 td=6n fall=1

let cell_rise_ps = cell_rise * 1e12
let cell_fall_ps = cell_fall * 1e12
let rise_transition_ps = rise_transition * 1e12 / 1.0
let fall_transition_ps = fall_transition * 1e12 / 1.0
echo "HAND cell_rise=$&cell_rise_ps cell_fall=$&cell_fall_ps rise_transition=$&rise_transition_ps fall_transition=$&fall_transition_ps"
quit
.endc
.end
