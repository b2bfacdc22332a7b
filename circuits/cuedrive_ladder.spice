.subckt cuedrive_ladder out vmid t2 t4 t8 vss

* EIGHT EQUAL UNITS
* Units of w=2u l=116u, about 15 kOhm at tt. At w=2u two units match to 0.08% sigma in the kit's
* mismatch model (0.17% at w=1u), and each adds only about 27 fF to the substrate, which keeps the
* tap pole well above the loop crossover.
XR1 out n1 vss rppd w=2u l=116u
XR2 n1 n2 vss rppd w=2u l=116u
XR3 n2 n3 vss rppd w=2u l=116u
XR4 n3 t2 vss rppd w=2u l=116u
XR5 t2 n5 vss rppd w=2u l=116u
XR6 n5 t4 vss rppd w=2u l=116u
XR7 t4 t8 vss rppd w=2u l=116u
XR8 t8 vmid vss rppd w=2u l=116u
.ends cuedrive_ladder
