# Measurement test cases

make_cases.py generated every file in the folders below; rerun it after changing it
(`python3 tests/cases/make_cases.py`). The waveform files follow ngspice's wrdata layout, which
has no room for a comment line, so this note marks them as generated.

| Folder | Content |
|---|---|
| thd_sine | 5 kHz sine, one settling period with a start transient and four recorded periods; out with HD2 at -66 dBc and HD3 at -60 dBc, tap with HD3 at -80 dBc and HD5 at -86 dBc |
| thd_truncated | the same, cut to 3.5 periods |
| thd_garbled | the same, with a text line in the data |
| step_slow_rise | 0.8 V to 1.8 V with tau 100 ns, back with tau 50 ns |
| step_slow_fall | 0.8 V to 1.8 V with tau 50 ns, back with tau 100 ns |
| loop_pair | loop gain of 116 dB with the dominant pole at 6 Hz, a pair at 12 MHz with zeta 0.6, a zero at 18 MHz and a pole at 200 MHz; 0.1 Hz to 1 GHz, 40 points a decade |
| loop_real_pair | the same with zeta 1.5, which puts real poles at 4.58 and 31.4 MHz |
| loop_truncated | the same as loop_pair, cut at 1 MHz, below the unity crossing |
| loop_garbled | the same as loop_pair, with a text line in the data |

# Extracted coupling cases

The netlists in `couplings` are written by hand in Magic's extracted form, capacitors only, with
every sensitive node of the core present.

| File | Content |
|---|---|
| parallel.spice | parallel capacitors between the same nets, in either order and in two value forms, and a net named by Magic |
| after.spice | the same core with rt's couplings changed, for the before and after table |
| garbled.spice | a capacitor line with a fifth field |
| garbled_value.spice | a capacitor line whose value is not a number |
| split.spice | a capacitor line cut before its value |
| stray_value.spice | a value on a line of its own |
| no_capacitors.spice | device lines only |
| no_rt.spice | rt renamed to rtc throughout |
| rt_uncoupled.spice | rt on a device line and on no capacitor line |
