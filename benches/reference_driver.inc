* REFERENCE DRIVER
* A second driver at the final supply, with the same gain pins and refresh phases and the
* undisturbed input ref_in, gives the refresh-settled supply current. Both drivers start from one operating
* point, so no second analysis is needed.
Vddref vddref 0 {vdd_final}
Vmidref midref_src 0 1.3
Rmidref midref_src vmidref 10
Ibiasref 0 ibiasref 5u
Ribiasref ibiasref 0 10meg
Rinref ref_in inpref 1k
XREF vddref 0 vddd inpref vmidref outref ibiasref sel1 sel2 sel4 sel8 phshare phpre cuedrive
XLOADREF outref 0 cuedrive_load cl=100p
Lfixref xref.xopen.xcore.g10 xref.xopen.vbo 1e9
Lfixref1 xref.xopen.xcore.pr1 xref.xopen.vbo 1e9
Lfixref2 xref.xopen.xcore.pr2 xref.xopen.vbo 1e9
Lfixref3 xref.xopen.xcore.pr3 xref.xopen.vbo 1e9
Lfixref4 xref.xopen.xcore.pr4 xref.xopen.vbo 1e9
.nodeset v(outref)=1.3
