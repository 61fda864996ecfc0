# test case: noise row of 0.02 mV rms (tight_noise.spec)
# Converter target for PRAWN: 10 bit, 20 MS/s pipeline, first stage.
# key value pairs; units are SI (Hz, V, s, F); temperatures in degrees C.
name            impossible_noise
bits            10
fs              20e6
bits_per_stage  1.5
vfs_diff        1.0
vdd             1.2
vcm             0.6
# operating range; kT/C is sized at the hottest corner
tmin_c          -40
tmax_c          125
# spec file whose limits the sizing must meet
spec            tests/cases/tight_noise.spec
# fraction of the input-referred noise power given to sampling (kT/C);
# the rest goes to the op-amp in the amplify phase
noise_split     0.5
# op-amp noise excess over one device: gamma*(1+gm_load/gm_in), both sides
opamp_noise_excess 2.0
# non-overlap between the two clock phases
t_nonoverlap    1e-9
# share of the amplify phase allowed for slewing; the rest settles linearly
slew_fraction   0.3
# next stage scaled down by this factor (pipeline capacitor scaling)
next_stage_scale 0.5
# comparator input and switch parasitics at the stage output, per side
c_out_extra     20e-15
# op-amp input capacitance as a fraction of Cs+Cf (first guess, then the
# sizing iterates with the input pair's Cgg from the tables)
channel_l_in    0.5
channel_l_out   0.3
# Miller capacitor against the effective load, and the second pole's
# distance above the loop's unity-gain frequency for 60 degrees margin
cc_ratio        0.5
p2_factor       2.2
# bias network and CMFB current as a fraction of the op-amp branches
bias_overhead   0.15
# later stages and comparators relative to the first stage's power
backend_power_factor 1.2
# gm/ID is capped at this fraction of the measured maximum: deeper weak
# inversion only buys width, not efficiency
gmid_cap_fraction 0.85
# characterization corner used for sizing
corner          ss
