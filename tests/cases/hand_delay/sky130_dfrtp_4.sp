* sky130_fd_sc_hd__dfrtp_4 CLK->Q, 0.0878 ns clock slew, 0.03498 pF on Q
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sky130_fd_sc_hd__dfrtp_4.spice
.temp 25
.option noinit nomod

.param supply=1.8

* clock edge from the Liberty slew: derate 1, measured between 20 % and 80 %
.param clock_ramp={0.0878n * 1.0 / (0.8 - 0.2)}
.param edge_1=2n clock_fall=4n data_fall=5n edge_2=7n

* supplies and stimulus
vsupply vpwr 0 {supply}
vreset reset_b 0 pwl(0 0 0.5n 0 0.55n {supply})
vdata d 0 pwl(0 {supply} {data_fall} {supply} {data_fall + 50p} 0)
vclock clk 0 pwl(0 0 {edge_1} 0 {edge_1 + clock_ramp} {supply}
+ {clock_fall} {supply} {clock_fall + clock_ramp} 0
+ {edge_2} 0 {edge_2 + clock_ramp} {supply})

* flop, port order CLK D RESET_B VGND VNB VPB VPWR Q
xflop clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
cq q 0 34.98f

.control
tran 1p 9n 0 1p

* Q rises on the first edge, falls on the second
meas tran cell_rise trig v(clk) val=0.9 td=1n rise=1 targ v(q) val=0.9 td=1n rise=1
meas tran cell_fall trig v(clk) val=0.9 td=6n rise=1 targ v(q) val=0.9 td=6n fall=1

* 20 % to 80 % of 1.8 V
meas tran rise_transition trig v(q) val=0.36 td=1n rise=1 targ v(q) val=1.44 td=1n rise=1
meas tran fall_transition trig v(q) val=1.44 td=6n fall=1 targ v(q) val=0.36 td=6n fall=1

let cell_rise_ps = cell_rise * 1e12
let cell_fall_ps = cell_fall * 1e12
let rise_transition_ps = rise_transition * 1e12 / 1.0
let fall_transition_ps = fall_transition * 1e12 / 1.0
echo "HAND cell_rise=$&cell_rise_ps cell_fall=$&cell_fall_ps rise_transition=$&rise_transition_ps fall_transition=$&fall_transition_ps"
quit
.endc
.end
