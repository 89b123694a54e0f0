# Test case for the model's tests, not a corner: plausible levels from the architecture's budget
# (2 mV peak at the sampler input at -60 dBm, alias gain near 0.6, four stages giving about 240 mV at IF4,
# 45 mV detected, a 15 mV threshold and 4.4 mV of 3 sigma offset). No figure here comes from a transistor run.

rf_amplitude_v = 2.0e-3
track_window = 0.25
track_bandwidth_hz = 700e6
aperture_gain = 1.0
hold_noise_gain = 1.0
if_stage_gain_db = 11.5
if_highpass_hz = 2e6
if4_highpass_hz = 2e6
if_lowpass_hz = 300e6
feedthrough_v = 0.019
detector_gain = 2.5
detector_knee_v = 0.3
detector_bandwidth_hz = 5e6
bbamp_gain = 10.0
bbamp_bandwidth_hz = 1.5e6
threshold_v = 0.015
offset_3sigma_v = 4.4e-3
start_time_s = 0.3e-6
ready_delay_s = 2.5e-6
temperature_k = 358.15
sample_cap_f = 0.5e-12
source_noise_vhz = 3e-9
if_noise_vhz = 2e-9
noise_seed = 1
