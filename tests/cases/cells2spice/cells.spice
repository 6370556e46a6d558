* ----------------------------------------------------------------------------
* cells.spice: a made-up cell library for the tests
* ----------------------------------------------------------------------------
* nand2's B comes before A: pins go by name, not by place
.subckt tk__nand2_1 B A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt tk__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt tk__tie_1 VGND VNB VPB VPWR HI
+ LO
R0 VGND LO 1
R1 HI VPWR 1
.ends
.subckt tk__unused_1 A VGND VNB VPB VPWR Y
R0 A Y 1
.ends
