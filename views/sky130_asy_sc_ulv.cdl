* sky130_asy_sc_ulv: CDL written from the topology files at the sizes of reports/<cell>/sizing.toml.
* Devices call the kit's sky130_fd_pr subcircuits (as Magic extracts them).
.SUBCKT sky130_asy_sc_ulv__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 mult=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1
.ENDS sky130_asy_sc_ulv__inv_1
