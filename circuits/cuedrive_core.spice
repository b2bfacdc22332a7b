* cuedrive_core
.subckt cuedrive_core vdd vss inp inn out vbp vbpc vbnc vbn vbo hold

* INPUT PAIR
XM0 tail vbp vdd vdd sg13_hv_pmos w=5u l=2u               ; 5 uA tail, 1:1 with the vbp diode
XM1 f1 inn tail tail sg13_hv_pmos w=40u l=1u ng=8         ; gm/ID about 20 for Gm1, W L of 40 um2 for offset
XM2 f2 inp tail tail sg13_hv_pmos w=40u l=1u ng=8

* DEGENERATED SINKS AND CURRENT BUFFER
XM7 f1 vbn s7 vss sg13_hv_nmos w=48u l=1u ng=8            ; 7.5 uA near weak inversion for Gmc
XM8 f2 vbn s8 vss sg13_hv_nmos w=48u l=1u ng=8            ; current buffer, Gmc near 3 Gm1
XR1 s7 vss vss rppd w=1u l=76u                            ; 20 kOhm, 0.15 V drop
XR2 s8 vss vss rppd w=1u l=76u
XCC1 out s8 cap_cmim w=40u l=40u                          ; Cc 2.4 pF, Ceq = 0.75 Cc

* NMOS CASCODES
XM5 x3 vbnc f1 vss sg13_hv_nmos w=8u l=1u ng=2
XM6 v1 vbnc f2 vss sg13_hv_nmos w=8u l=1u ng=2

* CASCODED PMOS MIRROR
XM3 m3 x3 vdd vdd sg13_hv_pmos w=16u l=2u ng=2            ; 32 um2 for matching, doublet near 5 UGF
XM4 m4 x3 vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XM3C x3 vbpc m3 vdd sg13_hv_pmos w=8u l=1u ng=2
XM4C v1 vbpc m4 vdd sg13_hv_pmos w=8u l=1u ng=2

* CLASS-AB OUTPUT
XM9 out v1 vdd vdd sg13_hv_pmos w=36u l=0.5u ng=6         ; short for fT, carries what M10 sets
XM10 out g10 vss vss sg13_hv_nmos w=28u l=0.5u ng=4       ; 7:1 copy of the vbo diode sets Iq
XCB v1 g10 cap_cmim w=30u l=30u                           ; level shift, 1.35 pF against Cgs10
XCP1 vdd v1 cap_cmim w=13u l=13u                          ; 0.25 pF lowers the output stage's fT to the Butterworth ratio

* PSEUDO-RESISTORS
XMR1 g10 g10 pr1 pr1 sg13_hv_pmos w=0.5u l=2u
XMR2 pr1 pr1 vbo vbo sg13_hv_pmos w=0.5u l=2u
XMR3 vbo vbo pr2 pr2 sg13_hv_pmos w=0.5u l=2u
XMR4 pr2 pr2 g10 g10 sg13_hv_pmos w=0.5u l=2u

* HOLD SWITCH
XMH g10 hold hh vss sg13_hv_nmos w=1u l=0.45u
XRH hh vbo vss rhigh w=0.5u l=110u                        ; 300 kOhm lets g10 follow Cb at crossover
.ends cuedrive_core
