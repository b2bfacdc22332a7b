.subckt cuedrive_ladder out vmid t2 t4 t8 vss

* UPPER SEVEN SECTIONS
* Units of w=4u l=232u, about 15 kOhm at tt. With units of w=2u the gain-8 error spread over 30
* mismatch samples to 0.20% (sigma 0.053%); four times the area halves that, since no trim follows.
* Each unit then adds about 110 fF to the substrate. At gain 2 the divider already lags by 13 deg at
* the loop's 3.1 MHz crossover at ff_cold, so area near the middle taps costs phase margin directly.
XR1 out n1 vss rppd w=4u l=232u
XR2 n1 n2 vss rppd w=4u l=232u
XR3 n2 n3 vss rppd w=4u l=232u
XR4 n3 t2 vss rppd w=4u l=232u
XR5 t2 n5 vss rppd w=4u l=232u
XR6 n5 t4 vss rppd w=4u l=232u
XR7 t4 t8 vss rppd w=4u l=232u

* BOTTOM SECTION
* The gain-8 ratio rests mostly on this section, so it is four units, two legs of two in series:
* the same resistance with half a unit's mismatch. Its substrate capacitance sits next to vmid, where
* it barely moves the tap pole: 0.14 deg of phase margin at gain 2, ff_cold, 125 pF on the extracted
* core, where units of twice the area throughout took 8.7 deg.
* Each unit is its own instance, since copies made with m share one mismatch draw.
XR8A1 t8 n8a vss rppd w=4u l=232u
XR8A2 n8a vmid vss rppd w=4u l=232u
XR8B1 t8 n8b vss rppd w=4u l=232u
XR8B2 n8b vmid vss rppd w=4u l=232u
.ends cuedrive_ladder
