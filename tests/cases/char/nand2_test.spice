* Hand-written 2-input NAND for the characterisation tests (timing budget, 2 arcs).
* Ports scrambled on purpose: benches connect by name.
.subckt yb_nand2_1 VPW B VDD Y VNW A VSS
XMP1 Y B VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP0 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 n1 B VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN0 Y A n1 VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends yb_nand2_1
