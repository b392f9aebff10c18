* sky130_asy_sc_ulv: CDL written from the topology files at the sizes of reports/<cell>/sizing.toml.
* Devices call the kit's sky130_fd_pr subcircuits (as Magic extracts them).
.SUBCKT sky130_asy_sc_ulv__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN_B1_1 VGND B1 Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15 mult=1 m=1
XMP_B1_1 sp1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.15 mult=1 m=1
XMP_B1_2 VPWR B1 sp1 VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.15 mult=1 m=1
XMN_A1_1 Y A1 sn1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.15 mult=1 m=1
XMP_A1_1 sp1 A1 Y VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.15 mult=1 m=1
XMN_A2_1 sn1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.15 mult=1 m=1
XMP_A2_1 Y A2 sp1 VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.15 mult=1 m=1
XMN_A2_2 VGND A2 sn2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.15 mult=1 m=1
XMN_A1_2 sn2 A1 Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.15 mult=1 m=1
.ENDS sky130_asy_sc_ulv__aoi21_1

.SUBCKT sky130_asy_sc_ulv__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN_A_1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15 mult=1 m=1
XMP_A_1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
.ENDS sky130_asy_sc_ulv__inv_1

.SUBCKT sky130_asy_sc_ulv__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN_B_1 VGND B sn1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMP_B_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
XMN_B_2 sn1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_B_3 VGND B sn1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_A_1 sn1 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_A_2 Y A sn1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMP_A_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
XMN_A_3 sn1 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
.ENDS sky130_asy_sc_ulv__nand2_1

.SUBCKT sky130_asy_sc_ulv__nand3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN_A_1 Y A sn1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMP_A_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.15 mult=1 m=1
XMN_B_1 sn1 B sn2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMP_B_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.15 mult=1 m=1
XMN_C_1 sn2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMP_C_1 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.15 mult=1 m=1
XMN_C_2 VGND C sn4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_B_2 sn4 B sn3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_A_2 sn3 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_A_3 Y A sn5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_B_3 sn5 B sn6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_C_3 sn6 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_C_4 VGND C sn8 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_B_4 sn8 B sn7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_A_4 sn7 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_A_5 Y A sn9 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_B_5 sn9 B sn10 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_C_5 sn10 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_C_6 VGND C sn12 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_B_6 sn12 B sn11 VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
XMN_A_6 sn11 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15 mult=1 m=1
.ENDS sky130_asy_sc_ulv__nand3_1

.SUBCKT sky130_asy_sc_ulv__nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN_B_1 VGND B Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 mult=1 m=1
XMP_B_1 VPWR B sp1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
XMN_A_1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 mult=1 m=1
XMP_A_1 sp1 A Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
.ENDS sky130_asy_sc_ulv__nor2_1

.SUBCKT sky130_asy_sc_ulv__nor3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN_C_1 VGND C Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 mult=1 m=1
XMP_C_1 VPWR C sp2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
XMN_B_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 mult=1 m=1
XMP_B_1 sp2 B sp1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
XMN_A_1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 mult=1 m=1
XMP_A_1 sp1 A Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
.ENDS sky130_asy_sc_ulv__nor3_1
