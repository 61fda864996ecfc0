* MDAC capacitors per side, sized by PRAWN for adc10b20m
* (square MIM sides in um; cx: comparator and switch parasitics)
.param cs_s=20.35
.param cf_s=20.35
.param cl_s=20.35
.param cs=6.247e-13 cf=6.247e-13 cx=2e-14
