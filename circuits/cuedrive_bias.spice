* cuedrive_bias
.subckt cuedrive_bias vdd vss ibias vbp vbpc vbnc vbn vbo

* REFERENCE
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=1u           ; takes the 5 uA reference
XMB1 vbp ibias vss vss sg13_hv_nmos w=4u l=1u
XMB2 vbpc ibias vss vss sg13_hv_nmos w=2u l=1u            ; 2.5 uA

* PMOS SOURCES
XMB3 vbp vbp vdd vdd sg13_hv_pmos w=5u l=2u               ; vbp diode, the tail copies it 1:1
XMB4 vbnc vbp vdd vdd sg13_hv_pmos w=5u l=2u
XMB5 vbo vbp vdd vdd sg13_hv_pmos w=5u l=2u

* PMOS CASCODE BIAS
XMB6 vbpc vbpc vdd vdd sg13_hv_pmos w=3u l=6u             ; leaves M4 and M4C each about 0.3 V of drain voltage

* SINK AND CASCODE BIAS
XMB7 vbnc vbnc vbn vss sg13_hv_nmos w=2u l=1u             ; denser than M5 and M6 for drain margin
XMB8 vbn vbn nr vss sg13_hv_nmos w=32u l=1u ng=8          ; replica of M7 at 2/3 the current
XRB nr vss vss rppd w=1u l=114u                           ; 30 kOhm, 1.5 times R1

* OUTPUT BIAS
XMB9 vbo vbo vss vss sg13_hv_nmos w=4u l=0.5u             ; M10 is 7 of these
.ends cuedrive_bias
