* cuedrive_bias
.subckt cuedrive_bias vdd vss ibias vbp vbpc vbnc vbn vbo

* REFERENCE
XMB0 ibias ibias vss vss sg13_hv_nmos w=4u l=1u           ; takes the 5 uA reference
XMB1 vbp ibias vss vss sg13_hv_nmos w=0.8u l=1u           ; 1.25 uA nominal, 1.6 uA with its long drain
XMB2 vbpc ibias vss vss sg13_hv_nmos w=0.5u l=1u          ; 0.6 uA

* PMOS SOURCES
XMB3 vbp vbp vdd vdd sg13_hv_pmos w=1.25u l=2u            ; vbp diode, the tail copies it 4:1
XMB4 vbnc vbp vdd vdd sg13_hv_pmos w=1.25u l=2u            ; 1.25 uA
XMB5 vbo vbp vdd vdd sg13_hv_pmos w=1.25u l=2u             ; 1.25 uA

* PMOS CASCODE BIAS
XMB6 vbpc vbpc vdd vdd sg13_hv_pmos w=0.75u l=6u          ; leaves M4 and M4C each about 0.3 V of drain voltage

* SINK AND CASCODE BIAS
XMB7 vbnc vbnc vbn vss sg13_hv_nmos w=0.5u l=1u            ; denser than M5 and M6 for drain margin
XMB8 vbn vbn nr vss sg13_hv_nmos w=8u l=1u ng=2           ; replica of M7 at 1/6 the current
XRB nr vss vss rppd w=0.5u l=228u                         ; 120 kOhm, 6 times R1

* OUTPUT BIAS
XMB9 vbo vbo vss vss sg13_hv_nmos w=1u l=0.5u             ; the vbo unit, M10 is 20 of these
.ends cuedrive_bias
