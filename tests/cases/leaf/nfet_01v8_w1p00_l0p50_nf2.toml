# Measured from the met1 (68/20) shapes of leaf_nfet_01v8_w1p00_l0p50_nf2.gds,
# as written by javor/tcl/leaf.tcl with Magic 8.3.629 and the sky130A device
# generator, listed with klayout.db and named by position: the three tall
# stripes over the diffusion are S0, D0, S1 from the left and the two pads
# above the gates are G0, G1.

device = "nfet_01v8"
w = 1.0
l = 0.5
nf = 2
bbox = [[0, 0], [2120, 1590]]

[terminals]
S0 = [[[155, 130], [385, 1130]]]
D0 = [[[945, 130], [1175, 1130]]]
S1 = [[[1735, 130], [1965, 1130]]]
G0 = [[[435, 1290], [895, 1520]]]
G1 = [[[1225, 1290], [1685, 1520]]]
