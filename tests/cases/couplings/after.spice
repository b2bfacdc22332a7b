* cuedrive_core, hand-made coupling case, rt moved away from phshare
.subckt cuedrive_core vdd vss inp inn out vbo phshare phpre
C1 rt vss 1.2f
C3 rt gpp 0.2f
C5 rt v1 0.1f
C6 v1 vss 10f
C7 g10 vss 20f
C8 v1 g10 4f
C10 out vss 8f
C11 out g10 2.5f
C12 vbo vss 7f
C14 csv vss 5f
C15 csv csg 2f
C16 csg vss 6f
C17 s8 vss 30f
C18 s8 out 1.5f
.ends cuedrive_core
