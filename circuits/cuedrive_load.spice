.subckt cuedrive_load out vss cl=100p

* PAD
* The kit's bondpad has no elements, so its capacitance with the ESD diodes is an explicit capacitor.
Cpad out vss 2p

* BOARD TRACE
* Off-chip, so ideal R and C. The trace and ADC-input capacitance is what cl leaves after the pad and
* the sampling capacitor, split across one lumped section; cl must stay above 17 pF.
Cnear out vss {(cl - 17p)/2}
Rtrace out adc 20
Cfar adc vss {(cl - 17p)/2}

* ADC SAMPLING NETWORK
* The ADC is on the board, so its track switch and sampling capacitor are ideal as well; tracking
* holds the switch closed.
Rswitch adc sampled 300
Csample sampled vss 15p
.ends cuedrive_load
