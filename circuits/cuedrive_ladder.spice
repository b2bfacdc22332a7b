.subckt cuedrive_ladder out vmid t2 t4 t8 vss

* EIGHT EQUAL UNITS
* Units of w=4u l=232u, about 15 kOhm at tt. The kit's rppd mismatch (smm_rsh, 1.5% um over the
* square root of W L) is 0.049% for such a unit, and the gain-8 error follows the bottom unit almost
* one to one: sigma 0.047% over 30 mismatch samples at tt (design notes, ladder mismatch). Units of
* w=2u, a quarter of the area, spread twice as far, and no trim follows.
* Each unit adds about 110 fF to the substrate, and the tap pole still lies above the loop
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
