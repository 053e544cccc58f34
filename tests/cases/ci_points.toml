# Entries that CI simulates afresh at each kit's nominal corner, on the frozen grids of the kit
# files. The Liberty is assembled from these and the committed rows of every other entry.
# The list must hold every CLK->Q delay and slew entry and every pin capacitance of each
# characterised flop. It also names the D table that the build searches whole. The sample decks
# hold that table's kit points and the four corner points of every other D table, and CI runs
# them exactly as a whole build does (tests/test_points.py holds the list to this rule).

[[cell]]
kit = "sky130"
name = "sky130_fd_sc_hd__dfrtp_4"
clock_slews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0754, 1.5]
loads = [0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157]
whole_table = "setup_rising rise_constraint"
capacitance = ["CLK", "D", "RESET_B"]

[[cell]]
kit = "ihp"
name = "sg13g2_dfrbp_1"
clock_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074]
loads = [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
whole_table = "setup_rising rise_constraint"
capacitance = ["CLK", "D", "RESET_B"]
