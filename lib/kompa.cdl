* KOMPA standard cells for sky130A, generated from kompa/cells (do not edit)
* kompa__buf_2: Buffer: input inverter, two-finger output inverter (one diffusion strip, so equal widths).
.subckt kompa__buf_2 A VGND VNB VPB VPWR X
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN1 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMP3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends kompa__buf_2

* kompa__buf_8: Buffer: two-finger input inverter, eight-finger output inverter.
.subckt kompa__buf_8 A VGND VNB VPB VPWR X
XMN0 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN2 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN4 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN6 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN7 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN8 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN9 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMP10 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP11 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP12 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP13 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP14 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP15 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP16 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP17 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP18 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP19 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends kompa__buf_8

* kompa__decap4: Decoupling capacitor: cross-tied gates, no gate on a rail.
.subckt kompa__decap4 VGND VNB VPB VPWR
XMN0 VGND nh nl VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN1 nl nh VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMP2 VPWR nl nh VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 nh nl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends kompa__decap4

* kompa__fill1
.subckt kompa__fill1 VGND VNB VPB VPWR
.ends kompa__fill1

* kompa__fill2
.subckt kompa__fill2 VGND VNB VPB VPWR
.ends kompa__fill2

* kompa__fill4
.subckt kompa__fill4 VGND VNB VPB VPWR
.ends kompa__fill4

* kompa__inv_1: Inverter, one finger each side.
.subckt kompa__inv_1 A VGND VNB VPB VPWR Y
XMN0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends kompa__inv_1

* kompa__inv_4: Inverter, four fingers sharing source/drain.
.subckt kompa__inv_4 A VGND VNB VPB VPWR Y
XMN0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XMP4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP6 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends kompa__inv_4

* kompa__tap: Well tap: n-well to VPWR, substrate to VGND.
.subckt kompa__tap VGND VPWR
.ends kompa__tap

* kompa__tiehi: Tie-high: the output is a pfet drain; no gate sees a rail directly.
.subckt kompa__tiehi VGND VNB VPB VPWR HI
XMN0 VGND HI nl VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP1 VPWR nl HI VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends kompa__tiehi

* kompa__tielo: Tie-low: the output is an nfet drain; no gate sees a rail directly.
.subckt kompa__tielo VGND VNB VPB VPWR LO
XMN0 VGND nh LO VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP1 VPWR LO nh VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends kompa__tielo
