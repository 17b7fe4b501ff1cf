# Ideal converter: equal port gains on both ports, no threshold, no aperture delay or skew

[references]
vref1_v = 1.2
vref2_v = 0.3
sample_rate_hz = 50e6
temperature_c = 27.0

[capacitors]
unit_ff = 7.6
unit_mismatch_pct = 0.241

[stage1]
port_gain = 0.5

[stage2]
port_capacitance_ff = 243.2    # equal to the array, so the stage-2 gain is 0.5 too

[comparator]
threshold_msb_mv = 0.0
threshold_lsb0_mv = 0.0
threshold_lsb31_mv = 0.0
offset_sigma_mv = 4.2
shift_sigma_mv = 0.5
noise_mv = 0.38

[sampling]
aperture_ns = 0.0
skew_ps = [0.0, 0.0, 0.0]
