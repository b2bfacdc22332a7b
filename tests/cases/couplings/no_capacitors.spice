* cuedrive_core, hand-made coupling case
.subckt cuedrive_core vdd vss inp inn out vbo phshare phpre
X1 out g10 vss vss sg13_hv_nmos w=4u l=0.5u
.ends cuedrive_core
