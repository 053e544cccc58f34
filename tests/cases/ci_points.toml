# Entries that CI simulates afresh at each kit's nominal corner, with the kit's own index
# values. The Liberty is assembled from these and the committed rows of every other entry.
# The list must hold every CLK->Q delay and slew entry and every pin capacitance of each
# characterised flop, and every constraint entry on the kit's own index points
# (tests/test_points.py holds it to that).

[[cell]]
kit = "sky130"
name = "sky130_fd_sc_hd__dfrtp_4"
clock_slews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
loads = [0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157]
related_pin_transition = [0.01, 0.5, 1.5]
constrained_pin_transition = [0.01, 0.5, 1.5]
capacitance = ["CLK", "D", "RESET_B"]

[[cell]]
kit = "ihp"
name = "sg13g2_dfrbp_1"
clock_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
loads = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
related_pin_transition = [0.0186, 0.51636, 1.263, 2.5074]
constrained_pin_transition = [0.0186, 0.51636, 1.263, 2.5074]
capacitance = ["CLK", "D", "RESET_B"]
