* core sizes example for the netlist reader
.subckt core_sizes_example vdd vss inp inn out vbp vbpc vbnc vbn vbo hold
XM0 tail vbp vdd vdd sg13_hv_pmos w=40u l=2u
XM1 f1 inn tail tail sg13_hv_pmos w=31u l=1u ng=4
XM1_2 f1 inn tail tail sg13_hv_pmos w=31u l=1u ng=4
XM2 f2 inp tail tail sg13_hv_pmos w=62u l=1u ng=8
XM7 f1 vbn s7 vss sg13_hv_nmos w=48u l=1u ng=8
XM8 f2 vbn s8 vss sg13_hv_nmos w=48u l=1u ng=8
XR1 s7 vss vss rppd w=1u l=103u
XR2 s8 vss vss rppd w=1u l=103u
XCC1 out s8 cap_cmim w=26u l=26u
XCC2 out s8 cap_cmim w=26u l=26u
XCC3 out s8 cap_cmim w=26u l=26u
XM5 x3 vbnc f1 vss sg13_hv_nmos w=4.4u l=0.6u
XM6 v1 vbnc f2 vss sg13_hv_nmos w=4.4u l=0.6u
XM3 m3 x3 vdd vdd sg13_hv_pmos w=4.6u l=3u
XM4 m4 x3 vdd vdd sg13_hv_pmos w=4.6u l=3u
XM3C x3 vbpc m3 vdd sg13_hv_pmos w=19u l=1u ng=2
XM4C v1 vbpc m4 vdd sg13_hv_pmos
+ w=19u l=1u ng=2
XM9 out v1 vdd vdd sg13_hv_pmos w=37u l=0.5u ng=6 ; comment after a device
XM10 out g10 vss vss sg13_hv_nmos w=8.6u l=0.5u ng=2
XCB v1 g10 cap_cmim w=30u l=30u
.ends core_sizes_example
