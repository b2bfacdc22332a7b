* cuedrive_core
.subckt cuedrive_core vdd vss inp inn out vbp vbpc vbnc vbn vbo phshare phpre

* INPUT PAIR
XM0 tail vbp vdd vdd sg13_hv_pmos w=5u l=2u               ; 5 uA tail, four vbp diodes
XM1 f1 inn tail tail sg13_hv_pmos w=40u l=1u ng=8         ; gm/ID about 20 for Gm1, W L of 40 um2 for offset
XM2 f2 inp tail tail sg13_hv_pmos w=40u l=1u ng=8

* DEGENERATED SINKS AND CURRENT BUFFER
XM7 f1 vbn s7 vss sg13_hv_nmos w=48u l=1u ng=8            ; 7.5 uA near weak inversion for Gmc
XM8 f2 vbn s8 vss sg13_hv_nmos w=48u l=1u ng=8            ; current buffer, Gmc about 3.4 Gm1 at tt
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
XM10 out g10 vss vss sg13_hv_nmos w=16u l=0.5u ng=4       ; 16 vbo units, about 25 uA
XCB v1 g10 cap_cmim w=30u l=30u                           ; level shift, 1.35 pF against Cgs10
XCP1 vdd v1 cap_cmim w=10u l=10u                          ; 0.25 pF lowers the output stage's fT to the Butterworth ratio

* PSEUDO-RESISTORS
* Three diodes in each direction, so that a clamped V1 excursion of 0.65 V puts little more
* than 0.2 V on each and Cb loses under 1 mV in 20 us at 125 C. They carry g10 only while the
* refresh clock is stopped.
XMR1 g10 g10 pr1 pr1 sg13_hv_pmos w=0.5u l=2u
XMR2 pr1 pr1 pr2 pr2 sg13_hv_pmos w=0.5u l=2u
XMR3 pr2 pr2 vbo vbo sg13_hv_pmos w=0.5u l=2u
XMR4 vbo vbo pr3 pr3 sg13_hv_pmos w=0.5u l=2u
XMR5 pr3 pr3 pr4 pr4 sg13_hv_pmos w=0.5u l=2u
XMR6 pr4 pr4 g10 g10 sg13_hv_pmos w=0.5u l=2u

* V1 CLAMP
* r1 copies V1 at the quiescent point. A PMOS diode each way between them conducts once V1
* leaves r1 by about a threshold, so that Cb never moves M10's gate far enough to discharge
* through the pseudo-resistors. r1 carries about 8 uA, more than the 5 uA the first stage can push.
XM9R r1 r1 vdd vdd sg13_hv_pmos w=5u l=0.5u               ; one M9 finger
XMCN r1 vbo vss vss sg13_hv_nmos w=4u l=0.5u               ; four vbo units, about 8 uA at 2.5 V of drain
XMCU r1 r1 v1 v1 sg13_hv_pmos w=2u l=1u                  ; V1 high, own well, small for its leakage at 125 C
XMCL v1 v1 r1 r1 sg13_hv_pmos w=2u l=1u                  ; V1 low, own well

* REFRESH TARGET
* rt is V1's quiescent level: M9 and M10 scaled down 20 times, with the NMOS drain held near out
* by the cascode. The clamp's overload current never reaches it.
XMT9 rt rt vdd vdd sg13_hv_pmos w=3u l=0.5u                ; M9 over 12, for its short drain
XMTC rt rt rtc vss sg13_hv_nmos w=1u l=0.5u                ; rtc about 1.5 V, near out
XMT10 rtc vbo vss vss sg13_hv_nmos w=1u l=0.5u             ; one vbo unit, M10 over 16

* CB REFRESH
* Cs takes rt - vbo on the precharge phase and is shared across Cb on the other, so Cb settles
* with tau = Cb/(f_ref Cs), 10 clk/6 periods in hold and 6 us at 1.56 MHz.
* Cs's top plate faces g10. While an overload holds V1 and g10 far from rt and vbo, every share
* drags the plates' parasitics across that gap, and the charge that g10 gives to the bottom plate's
* would move Cb. On the V1 side the loop supplies it.
XCS csg csv cap_cmim w=14u l=14u                          ; 0.29 pF, Cb/4.6

* The PMOS and NMOS switch of each pair open and close together, so that their channel charges
* land on V1 and g10 as a differential step on Cb, which moves M9 and M10 against each other and
* leaves out nearly still. One phase drives each pair, the PMOS gate through a local inverter, and
* every gate through rhigh for slow, equal edges.
XISP shareb phshare vdd vdd sg13_hv_pmos w=0.6u l=0.4u     ; share pair's PMOS gate
XISN shareb phshare vss vss sg13_hv_nmos w=0.3u l=0.45u
XIPP preb phpre vdd vdd sg13_hv_pmos w=0.6u l=0.4u         ; precharge pair's PMOS gate
XIPN preb phpre vss vss sg13_hv_nmos w=0.3u l=0.45u
XRSN1 phshare rsn vss rhigh w=0.5u l=50u                   ; two legs, about 300 kOhm, 2 to 5 ns edges
XRSN2 rsn gsn vss rhigh w=0.5u l=50u
XRSP1 shareb rsp vss rhigh w=0.5u l=50u
XRSP2 rsp gsp vss rhigh w=0.5u l=50u
XRPN1 phpre rpn vss rhigh w=0.5u l=50u
XRPN2 rpn gpn vss rhigh w=0.5u l=50u
XRPP1 preb rpp vss rhigh w=0.5u l=50u
XRPP2 rpp gpp vss rhigh w=0.5u l=50u
XSV1 v1 gsp csv vdd sg13_hv_pmos w=0.3u l=0.55u           ; L balances its channel charge with XSG10's
XSRT rt gpp csv vdd sg13_hv_pmos w=0.3u l=0.55u
XSG10 g10 gsn csg vss sg13_hv_nmos w=0.3u l=0.45u         ; minimum switch
XSBO vbo gpn csg vss sg13_hv_nmos w=0.3u l=0.45u
.ends cuedrive_core
