gm/ID sweep of {device} at {corner}
* Template filled by design/build_tables.py: one instance per channel length, all on one gate and
* one drain node, so a single dc sweep of the gate covers every length.
.lib {models}/cornerMOShv.lib {section}
.temp {temp}

* DEVICES UNDER TEST
{instances}

Vd d 0 {vds}
Vg g 0 0

.control
set num_threads=1
save {vectors}
dc Vg 0 {vgs_stop} {vgs_step}
set wr_singlescale
set wr_vecnames
wrdata {output} {vectors}
.endc
.end
