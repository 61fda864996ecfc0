# The main job's run time (`make stage`)

Run 2026-12-17 23:05 UTC at commit ca010d3 on 8 cores (AMD EPYC; 8 simulation jobs at a time), load average 0.41 at its start.

Whole run: 957 s wall (15.9 min), from the first step to the datasheet (the installs and tables before it not counted).

| step | wall | tools' CPU |
|---|---|---|
| gmidmax | 0 s (0.0 min) | 0 s |
| paper | 0 s (0.0 min) | 0 s |
| spec | 0 s (0.0 min) | 0 s |
| size targets/adc10b20m.tcl | 0 s (0.0 min) | 0 s |
| signoff targets/adc10b20m.tcl | 550 s (9.2 min) | 549 s |
| check targets/adc10b20m.tcl | 372 s (6.2 min) | 2884 s |
| datasheet targets/adc10b20m.tcl | 34 s (0.6 min) | 80 s |
