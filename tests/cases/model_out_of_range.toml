# Typical corner (tt, 1.8 V, 27 C). Figures at the comparator input are port differences.

[references]
vref1_v = 1.2
vref2_v = 0.3
sample_rate_hz = 50e6
temperature_c = 27.0

[capacitors]
unit_ff = 7.6                  # cap_mim_m3_1, 1.8 um drawn
unit_mismatch_pct = 0.241      # 0.47 %/sqrt(um2) on the 1.95 um grown unit

[stage1]
port_gain = 1.3

[stage2]
port_capacitance_ff = 122.0    # mux path ends and wire; gives the +0.74 % stage-2 gain of the tt mismatch run

[comparator]
threshold_msb_mv = 0.0         # mismatch-off tt run of the mismatch bench: -0.007
threshold_lsb0_mv = 1.49       # same run, stage-2 code 0
threshold_lsb31_mv = 0.83      # same run, stage-2 code 31
offset_sigma_mv = 4.2          # 4.17 over the 30 tt draws, 4.28 at ff
shift_sigma_mv = 0.5           # 0.34 at code 0 and 0.53 at code 31 over the 30 tt draws
noise_mv = 0.38                # .noise estimate, 0.377 at ff

[sampling]
aperture_ns = 0.458            # tt sine run
skew_ps = [5.7, 0.0, -5.7]     # largest release departure of the tt sine run, set on channels 0 and 2 with opposite signs
