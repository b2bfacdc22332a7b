.subckt cuedrive_ladder out vmid t2 t4 t8 vss

* EIGHT EQUAL UNITS
* Units of w=4u l=232u, about 15 kOhm at tt. With units of w=2u the gain-8 error spread over 30
* mismatch samples to 0.20% (sigma 0.053%); four times the area halves that, since no trim follows.
* Each unit then adds about 110 fF to the substrate, and the tap pole still lies above the loop
* crossover at gain 2.
XR1 out n1 vss rppd w=4u l=232u
XR2 n1 n2 vss rppd w=4u l=232u
XR3 n2 n3 vss rppd w=4u l=232u
XR4 n3 t2 vss rppd w=4u l=232u
XR5 t2 n5 vss rppd w=4u l=232u
XR6 n5 t4 vss rppd w=4u l=232u
XR7 t4 t8 vss rppd w=4u l=232u
XR8 t8 vmid vss rppd w=4u l=232u
.ends cuedrive_ladder
