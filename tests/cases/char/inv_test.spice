* Hand-written test inverter for the characterisation tests.
* Ports deliberately scrambled (as a Magic extraction would be): connect by name.
.subckt yb_inv_1 Y VSS A VDD VPW VNW
XM1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM2 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends yb_inv_1
