{{header}}
# cuedrive datasheet

cuedrive is a programmable-gain driver for capacitive loads in IHP SG13G2. It takes a signal around
a 1.3 V mid-scale on inp and drives a pad, a board trace and an ADC sampling network of 75 to
125 pF with a non-inverting gain of 1, 2, 4 or 8 about vmid.

The amplifier is a two-stage class-AB design with recycling current-buffer Miller compensation.
A PMOS folded-cascode first stage drives a PMOS output device directly and an NMOS output device
through a level-shift capacitor Cb. A switched capacitor refreshes Cb towards a replica of the
first stage's quiescent level, so the quiescent current recovers after a supply step, a power-up
with the input low or an overload. The feedback ladder (4R, 2R, R, R from out to vmid) and four
transmission gates set the gain. The IP has two parts:

- the analog macro `cuedrive` (drawn core with bias, ladder, gates and six 1.2 V to 3.3 V level
  shifters), on vdd and vddd,
- the control logic `cuedrive_ctrl` (SystemVerilog, sg13g2 standard cells), on vddd, which
  selects the gain, checks the gain code, times the hold after reset and clocks the refresh.

## Pins

### Analog macro

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vss | ground | 0 V | ground of both supplies |
| vddd | supply | 1.08 to 1.32 V | input side of the level shifters, the logic's supply |
| inp | input | 0.8 to 1.8 V | signal input, high impedance (PMOS gate) |
| vmid | input | 1.3 V | mid-scale reference and foot of the ladder, about 120 kOhm to out, so it must source and sink the ladder's current. Every gain error in this datasheet is taken against vmid at its pin. A source impedance on vmid adds (G - 1) times that impedance over the ladder's 120 kOhm at gain G, which lowers the gain: 0.058 % at gain 8 for the benches' 10 Ohm |
| out | output | see operating conditions | driver output to the load |
| ibias | input | 5 uA into the pin | bias reference, an NMOS diode to vss |
| sel1, sel2, sel4, sel8 | input | 0 V or vddd | gain switches, one-hot, from sel_o[0] to sel_o[3] |
| phshare | input | 0 V or vddd | refresh share phase, from phi_share_o |
| phpre | input | 0 V or vddd | refresh precharge phase, from phi_pre_o |

### Control logic

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk | input | 0 V or vddd | clock, 25 to 50 MHz |
| rst_n | input | 0 V or vddd | reset, active low, asserts at once and releases on the second clock edge |
| gain_i[3:0] | input | 0 V or vddd | gain code, one-hot: bit 0 for gain 1 up to bit 3 for gain 8 |
| sel_o[3:0] | output | 0 V or vddd | gain switches, to sel1, sel2, sel4 and sel8 |
| phi_share_o | output | 0 V or vddd | refresh share phase, to phshare |
| phi_pre_o | output | 0 V or vddd | refresh precharge phase, to phpre |
| err_o | output | 0 V or vddd | high while gain_i holds a code that is not one-hot |
| ready_o | output | 0 V or vddd | high once the hold after reset has ended |

The logic's outputs connect straight to the macro's pins of the same function.

## Interface rules

- rst_n must stay low until vdd is at least 3.0 V and vddd at least 1.08 V. The chip's supply
  supervisor provides this and also resets the logic on a supply dip.
- Reset forces gain 1 (sel_o = 0001), holds both refresh phases low and clears err_o and ready_o.
- The clock must run whenever the driver is in use, at 25 MHz at least and at 50 MHz at most.
  The refresh period is 32 clocks after hold, and Cb's error decays with a time constant of
  about 7 refresh periods (design notes, Design as built), 4.5 us at 50 MHz and 9 us at 25 MHz.
  At 25 MHz the quiescent current comes back within 10 % of its settled value 35 us after a
  supply step, a power-up with inp held low or an overload (rows supply_step_idd,
  low_input_hold_idd, long_overload_idd and ramp_idd, which run at 25 MHz). If the clock stops,
  Cb keeps its charge through its pseudo-resistors only, and the quiescent current no longer
  follows a change of supply.
- After reset release the logic holds for 512 clocks (10.24 us at 50 MHz, 20.48 us at 25 MHz),
  with the refresh every 6 clocks, then raises ready_o. The driver is in use only once ready_o
  is high. Row startup measures the time from reset release to output and supply current settled.
- gain_i passes a two-flop synchroniser, and a code counts once it has been stable for two clocks,
  so skew between the pins of a legal change is never taken as a code. A new one-hot code turns
  the new gain switch on beside the old one for one clock, then the old one off (make before
  break), so the feedback node is never left open. sel_o shows both switches four clocks after
  the pins change and the new one alone a clock later. The output then settles as a step.
- A stable code that is not one-hot (no bit or several bits high) is ignored and the current gain
  stays. err_o is high for as long as that code lasts.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Logic supply vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Load capacitance | 75 | 100 | 125 | pF |
| vmid | | 1.3 | | V |
| ibias | | 5 | | uA |
| Clock | 25 | 50 | 50 | MHz |
| Input range, inp | 0.8 | | 1.8 | V |
| Output range, gain 1 (1 Vpp) | 0.8 | | 1.8 | V |
| Output range, gains 2, 4 and 8 (2 Vpp) | 0.3 | | 2.3 | V |

The load in every bench is a 2 pF pad, the trace as two equal halves of the load less 17 pF
either side of 20 Ohm, and a 15 pF sampling capacitor behind a 300 Ohm track switch. Every bench
drives inp through 1 kOhm and vmid from a 1.3 V source through 10 Ohm.

## Electrical characteristics

{{run}}

{{rows}}

{{open}}

### Further figures

These figures are printed by the same benches but judged by no row.

{{further}}

### Noise

The noise figures come from an ngspice .noise analysis with the refresh standing still in its
sharing state (noise bench). ngspice has no periodic noise analysis, so the switch noise that each
share of Cs leaves on Cb, and so on out, is not in them. They are therefore an estimate of the
driver's own noise. The refresh's deterministic ripple is judged on its own by row refresh_ripple.

{{noise}}

## Area

{{area}}

## Plots

{{plots}}

## Every printed figure

The benches print the figures below as well. Each is summarised over every run of its bench in
the run above, at every corner and condition, except mismatch samples.

{{other}}
