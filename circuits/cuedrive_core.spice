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
XM9 out v1 vdd vdd sg13_hv_pmos w=35u l=0.5u ng=7         ; short for fT, carries what M10 sets
XM10 out g10 vss vss sg13_hv_nmos w=28u l=0.5u ng=4       ; 7:1 copy of the vbo diode sets Iq
XCB v1 g10 cap_cmim w=30u l=30u                           ; level shift, 1.35 pF against Cgs10
XCP1 vdd v1 cap_cmim w=13u l=13u                          ; 0.25 pF lowers the output stage's fT to the Butterworth ratio

* PSEUDO-RESISTORS
* Two diodes in each direction, about 10 TOhm at rest. Longer stacks leave g10 undefined
* within the simulator's current tolerance, so the operating point fails with hold low.
XMR1 g10 g10 pr1 pr1 sg13_hv_pmos w=0.5u l=2u
XMR2 pr1 pr1 vbo vbo sg13_hv_pmos w=0.5u l=2u
XMR3 vbo vbo pr2 pr2 sg13_hv_pmos w=0.5u l=2u
XMR4 pr2 pr2 g10 g10 sg13_hv_pmos w=0.5u l=2u

* V1 CLAMP
* r1 copies V1 at the quiescent point, and the clamps conduct once V1 leaves it by about
* 0.45 V, so that Cb never moves M10's gate far enough to discharge through the diodes.
XM9R r1 r1 vdd vdd sg13_hv_pmos w=5u l=0.5u               ; one M9 finger at 2.5 uA, the quiescent density
XRDA r1 cla vss rppd w=0.5u l=120u                        ; 62 kOhm, 0.45 V at the 7.3 uA left by M9R
XRDB clb r1 vss rppd w=0.5u l=236u                        ; 122 kOhm, 0.45 V at the 3.7 uA left by the upper diode
XMND glo glo cla vss sg13_hv_nmos w=10u l=0.5u ng=2       ; reference diode of the lower clamp, 2.5 uA
XMPD ghi ghi clb vdd sg13_hv_pmos w=10u l=0.5u ng=2       ; reference diode of the upper clamp, 2.5 uA
XMCLL vdd glo v1 vss sg13_hv_nmos w=40u l=0.5u ng=8       ; 4 times the reference, 10 uA at the threshold
XMCLH vss ghi v1 vdd sg13_hv_pmos w=20u l=0.5u ng=4       ; 2 times the reference, 5 uA at the threshold
XMCP1 glo vbp vdd vdd sg13_hv_pmos w=2.5u l=2u            ; 2.5 uA from the tail bias
XMCP2 clb vbp vdd vdd sg13_hv_pmos w=7.5u l=2u            ; 8.4 uA
XMCN1 cla vbo vss vss sg13_hv_nmos w=6u l=0.5u            ; 10 uA
XMCN2 ghi vbo vss vss sg13_hv_nmos w=2u l=0.5u            ; 4.7 uA at this drain voltage

* HOLD SWITCH
XMH g10 hold hh vss sg13_hv_nmos w=1u l=0.45u
XRH hh vbo vss rhigh w=0.5u l=110u                        ; 300 kOhm lets g10 follow Cb at crossover
.ends cuedrive_core
