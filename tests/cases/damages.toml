# The damage campaign (make damage; tests/signoff/test_damage.py): each damage is made on a copy
# under build/damage/ (never on the sources) and must be caught by every check named in `caught_by`.
# kinds:
#   add_rect     a rectangle on `layer` `gap` um beside pin `pin`'s shape (side left), `width` x `length`
#   remove_rect  delete the shapes on `layer` equal to `rect` (x0 y0 x1 y1, um)
#   swap_labels  swap the label texts (ports) `pins` [a, b]
#   cut          remove `layer` (drawing and pin purpose) inside the window `rect`
#   lef_move     move every RECT of pin `pin` of the cell in lib/kompa.lef by `dx` um
#   lib_scale    scale the table of the cell's first arc (kompa/signoff/sim.py first_arc) by `factor` in the tt Liberty
#   device_scale in a copy of lib/kompa.cdl, scale property `prop` (w or l) of device `device` (a `model`) of the
#                cell by 1 + t + 0.001 and 1 - t - 0.001, t the tolerance the kit's netgen setup gives that
#                property of that model (read from the setup at run time): LVS must report a property error
#                naming the device; by 1 + t - 0.001 and 1 - t + 0.001 it must match
#   port_swap    in a copy of lib/kompa.cdl, swap the two ports `pins` in the cell's .subckt line
# checks: magic_drc, klayout_drc, lvs (the cell's layout against the cell's subckt, or against the scaled
# copy), lvs_block (a block of one instance of the cell, its reference instantiating the cell by
# position from the swapped copy; the unswapped copy must match), bench (extracted netlist against the
# Verilog model, or the dynamic function bench for a clocked cell), lef (LEF against layout), arc (the
# Liberty check of the cell, kompa/signoff/libcheck.py)

[li1_spacing]
about = "two li1 shapes 0.16 um apart (li.3 asks 0.17)"
cell = "inv_1"
kind = "add_rect"
layer = "li1"
pin = "A"
gap = 0.16
width = 0.17
length = 0.50
caught_by = ["magic_drc", "klayout_drc"]

[contact_removed]
about = "the only licon of inv_1's gate poly removed: input A no longer reaches the gates"
cell = "inv_1"
kind = "remove_rect"
layer = "licon1"
rect = [0.605, 2.465, 0.775, 2.635]
caught_by = ["lvs", "bench"]

[inputs_swapped]
about = "A and B of the compare leg cmpbit_1 swapped at the pins (A is stacked with BN, B with AN: not a symmetry)"
cell = "cmpbit_1"
kind = "swap_labels"
pins = ["A", "B"]
caught_by = ["lvs", "bench"]

[inner_node_cut]
about = "buf_2's inner node n1 (input inverter output) cut in li1 where it crosses the mid band from the n drains to the p drains"
cell = "buf_2"
kind = "cut"
layer = "li1"
rect = [0.36, 2.40, 0.56, 2.70]
caught_by = ["lvs", "bench"]

[lef_pin_moved]
about = "inv_1's LEF pin A moved one site (0.46 um) to the right, off its li1 shape"
cell = "inv_1"
kind = "lef_move"
pin = "A"
dx = 0.46
caught_by = ["lef"]

[liberty_delay_halved]
about = "the delay table of xor2_1's first arc halved in the tt Liberty"
cell = "xor2_1"
kind = "lib_scale"
factor = 0.5
caught_by = ["arc"]

# LVS's property and port-order damages (tests/damagekit.py check_device_scale, check_lvs_block).
# a21oi_1's B1 devices: neither is in parallel with another device (netgen would add their widths)
[nfet_w_past_tolerance]
about = "W of a21oi_1's nfet MN2 (gate B1) scaled just past and just inside the kit's netgen tolerance"
cell = "a21oi_1"
kind = "device_scale"
device = "XMN2"
model = "sky130_fd_pr__nfet_01v8"
prop = "w"
caught_by = ["lvs"]

[nfet_l_past_tolerance]
about = "L of a21oi_1's nfet MN2 (gate B1) scaled just past and just inside the kit's netgen tolerance"
cell = "a21oi_1"
kind = "device_scale"
device = "XMN2"
model = "sky130_fd_pr__nfet_01v8"
prop = "l"
caught_by = ["lvs"]

[pfet_w_past_tolerance]
about = "W of a21oi_1's pfet MP5 (gate B1) scaled just past and just inside the kit's netgen tolerance"
cell = "a21oi_1"
kind = "device_scale"
device = "XMP5"
model = "sky130_fd_pr__pfet_01v8_hvt"
prop = "w"
caught_by = ["lvs"]

[pfet_l_past_tolerance]
about = "L of a21oi_1's pfet MP5 (gate B1) scaled just past and just inside the kit's netgen tolerance"
cell = "a21oi_1"
kind = "device_scale"
device = "XMP5"
model = "sky130_fd_pr__pfet_01v8_hvt"
prop = "l"
caught_by = ["lvs"]

[ports_swapped]
about = "A1 and B1 of a21oi_1 (Y = !(A1.A2 + B1): not a symmetry) swapped in its .subckt line of a copy of lib/kompa.cdl"
cell = "a21oi_1"
kind = "port_swap"
pins = ["A1", "B1"]
caught_by = ["lvs_block"]
