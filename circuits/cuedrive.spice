* cuedrive

* OPEN-LOOP VIEW
* inn and fb are separate pins so that the loop bench can break the loop between the
* transmission gates and the input pair; cuedrive ties them together.
.subckt cuedrive_open vdd vss vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre inn fb
XBIAS vdd vss ibias vbp vbpc vbnc vbn vbo cuedrive_bias
XCORE vdd vss inp inn out vbp vbpc vbnc vbn vbo phshare_hv phpre_hv cuedrive_core
XLADDER out vmid t2 t4 t8 vss cuedrive_ladder

* LEVEL SHIFTERS
XLS1 sel1 en1 enb1 vdd vddd vss cuedrive_lvlshift
XLS2 sel2 en2 enb2 vdd vddd vss cuedrive_lvlshift
XLS4 sel4 en4 enb4 vdd vddd vss cuedrive_lvlshift
XLS8 sel8 en8 enb8 vdd vddd vss cuedrive_lvlshift
XLSS phshare phshare_hv phshareb vdd vddd vss cuedrive_lvlshift
XLSP phpre phpre_hv phpreb vdd vddd vss cuedrive_lvlshift

* GAIN SELECTION
XTG1 out fb en1 enb1 vdd vss cuedrive_tgate
XTG2 t2 fb en2 enb2 vdd vss cuedrive_tgate
XTG4 t4 fb en4 enb4 vdd vss cuedrive_tgate
XTG8 t8 fb en8 enb8 vdd vss cuedrive_tgate

* ESTIMATED WIRE LOADS
CWOUT out vss 50f                                          ; core to ladder and pad, about 300 um
CWFB fb vss 20f                                            ; four gates to the input pair
CWT2 t2 vss 10f
CWT4 t4 vss 10f
CWT8 t8 vss 10f
CWPH1 phshare_hv vss 5f                                    ; shifters to the core's gate drivers
CWPH2 phpre_hv vss 5f
CWPH3 phshareb vss 5f                                      ; the phase shifters' unused complements, to the core edge
CWPH4 phpreb vss 5f
CWLG1 sel1 vss 50f                                         ; logic to the shifters' inputs, about 300 um
CWLG2 sel2 vss 50f
CWLG4 sel4 vss 50f
CWLG8 sel8 vss 50f
CWLGS phshare vss 50f
CWLGP phpre vss 50f
.ends cuedrive_open

* CLOSED LOOP
.subckt cuedrive vdd vss vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre
XOPEN vdd vss vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre inn inn cuedrive_open
.ends cuedrive
