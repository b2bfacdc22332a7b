.subckt cuedrive_lvlshift in out outb vdd vddd vss

* INPUT INVERTER ON VDDD
* hv PMOS has about a quarter of the NMOS drive at 1.08 V and -40 C, hence the wider PMOS
XMPI inb in vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ; 12 uA at ss -40 C, drives 3 fF of latch gate in 0.3 ns
XMNI inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; 14 uA at ss -40 C, matches the PMOS

* LATCH
XMN1 nb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; 66 uA at 1.08 V ss -40 C, 3.2 times the load at 3.6 V
XMN2 na inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; same as XMN1
XMP1 nb na vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 ; long and narrow, 21 uA at 3.6 V ss -40 C, 24 uA sf
XMP2 na nb vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 ; same as XMP1

* OUTPUT INVERTERS
* They keep the switch gates off the latch nodes, so both latch nodes see the same load.
XMPO out nb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; switch gate of 5 fF in under 0.5 ns
XMNO out nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; half the PMOS width for equal edges
XMPB outb na vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; same as XMPO
XMNB outb na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; same as XMNO

.ends cuedrive_lvlshift
