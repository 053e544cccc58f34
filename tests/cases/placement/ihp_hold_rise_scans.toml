# Scans of sg13g2_dfrbp_1 DR-QF, written by tests/cases/placement/make_scans.py from reports/ihp/constraint_midpoints.md.
variables = ["constrained_pin_transition", "related_pin_transition"]

[[scan]]
axis = 1
at = 0.0186
slews = [0.0186, 0.050693, 0.082787, 0.11488, 0.14697, 0.17907, 0.21116, 0.24325, 0.27535, 0.30744, 0.33953, 0.37163, 0.40372, 0.43581, 0.46791, 0.5, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.5037, 1.7546, 2.0055, 2.2565, 2.5074]
values = [-42.3, -54.5, -66.5, -78.2, -88.3, -97.0, -104.6, -111.5, -117.8, -123.6, -128.9, -134.0, -138.8, -143.3, -147.5, -151.6, -153.5, -177.8, -197.7, -213.7, -214.3, -227.0, -238.3, -248.0, -256.4, -263.7]

[[scan]]
axis = 1
at = 0.51636
slews = [0.0186, 0.050693, 0.082787, 0.11488, 0.14697, 0.17907, 0.21116, 0.24325, 0.27535, 0.30744, 0.33953, 0.37163, 0.40372, 0.43581, 0.46791, 0.5, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.5037, 1.7546, 2.0055, 2.2565, 2.5074]
values = [0.6, -11.4, -23.1, -34.6, -45.5, -55.6, -65.0, -73.6, -81.6, -89.0, -96.0, -102.7, -109.0, -115.1, -121.0, -126.6, -129.4, -164.8, -195.6, -221.6, -222.6, -244.1, -263.9, -281.5, -297.2, -311.2]

[[scan]]
axis = 1
at = 2.5074
slews = [0.0186, 0.050693, 0.082787, 0.11488, 0.14697, 0.17907, 0.21116, 0.24325, 0.27535, 0.30744, 0.33953, 0.37163, 0.40372, 0.43581, 0.46791, 0.5, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.5037, 1.7546, 2.0055, 2.2565, 2.5074]
values = [65.7, 53.9, 42.4, 31.4, 20.7, 10.7, 1.2, -7.6, -15.9, -23.7, -31.0, -37.9, -44.4, -50.6, -56.6, -62.3, -65.1, -101.1, -133.0, -160.4, -161.4, -184.7, -206.6, -226.7, -245.1, -262.2]

[[scan]]
axis = 2
at = 0.0186
slews = [0.0186, 0.050693, 0.082787, 0.11488, 0.14697, 0.17907, 0.21116, 0.24325, 0.27535, 0.30744, 0.33953, 0.37163, 0.40372, 0.43581, 0.46791, 0.5, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.5037, 1.7546, 2.0055, 2.2565, 2.5074]
values = [-42.3, -34.5, -29.0, -25.4, -22.4, -19.8, -17.3, -15.1, -13.0, -10.9, -9.0, -7.1, -5.3, -3.6, -1.9, -0.3, 0.6, 11.4, 21.5, 30.5, 30.9, 38.7, 46.2, 53.1, 59.6, 65.7]

[[scan]]
axis = 2
at = 0.51636
slews = [0.0186, 0.050693, 0.082787, 0.11488, 0.14697, 0.17907, 0.21116, 0.24325, 0.27535, 0.30744, 0.33953, 0.37163, 0.40372, 0.43581, 0.46791, 0.5, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.5037, 1.7546, 2.0055, 2.2565, 2.5074]
values = [-153.5, -148.3, -146.3, -147.2, -147.0, -146.1, -144.5, -143.1, -141.4, -139.7, -138.2, -136.5, -134.9, -133.4, -131.8, -130.2, -129.4, -119.0, -109.1, -100.2, -99.9, -92.1, -84.7, -77.7, -71.2, -65.1]

[[scan]]
axis = 2
at = 2.5074
slews = [0.0186, 0.050693, 0.082787, 0.11488, 0.14697, 0.17907, 0.21116, 0.24325, 0.27535, 0.30744, 0.33953, 0.37163, 0.40372, 0.43581, 0.46791, 0.5, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.5037, 1.7546, 2.0055, 2.2565, 2.5074]
values = [-263.7, -261.5, -262.7, -268.6, -274.9, -281.2, -286.5, -292.3, -297.2, -301.2, -304.8, -307.2, -308.9, -310.2, -310.8, -311.2, -311.2, -307.8, -301.2, -294.0, -293.7, -287.0, -280.3, -273.9, -267.9, -262.2]
