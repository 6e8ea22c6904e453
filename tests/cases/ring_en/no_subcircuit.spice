* a file that holds another cell only
.subckt cmos_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=2.15u l=0.13u ng=1
.ends cmos_inv
