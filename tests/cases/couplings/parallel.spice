* cuedrive_core, hand-made coupling case
.subckt cuedrive_core vdd vss inp inn out vbo phshare phpre
X1 out g10 vss vss sg13_hv_nmos w=4u l=0.5u
C1 rt vss 1e-15
C2 vss rt 0.5f
C3 rt phshare 2e-16
C4 phshare rt 3e-16
C5 rt v1 0.4f
C6 v1 vss 10f
C7 g10 vss 20f
C8 v1 g10 3f
C9 g10 v1 1e-15
C10 out vss 8f
C11 out g10 2.5f
C12 vbo vss 7f
C13 vbo net_77_04_111_45 0.3f
C14 csv vss 5f
C15 csv csg 2f
C16 csg vss 6f
C17 s8 vss 30f
C18 s8 out 1.5f
C19 out vdd 0.1f
.ends cuedrive_core
