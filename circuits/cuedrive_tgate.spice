.subckt cuedrive_tgate a b en enb vdd vss
XMN a en b vss sg13_hv_nmos w=1u l=0.45u ng=1 ; carries the low taps, 1.4 to 2.6 kOhm from 0.3 to 1.3 V at ss
XMP a enb b vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; carries the high taps, at most 5.8 kOhm in parallel at ss 125 C
.ends cuedrive_tgate
