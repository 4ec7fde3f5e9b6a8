# Synthetic converter records for the measurement tests. tests/synth.py turns
# each table into a wrdata file like the converter decks write.

[defaults]
vdd = 1.8
clock_ns = 10.0
enable_ns = 3.0
settle = 50
periods = 200
lag_ns = 5.5
vdda_ma = 0.55
vddd_ma = 0.25

# density 3/8, VCO ratio 2.375
[known_density]
pattern = [1, 0, 0, 1, 0, 1, 0, 0]
expect_density = 0.375
expect_power_mw = 1.44

# density 5/8 at the other input, for the gain from two runs
[known_density_high]
pattern = [1, 1, 0, 1, 0, 1, 1, 0]
expect_density = 0.625

# the divider edge walks out of the window at period 120 and back at 121
[inserted_slip]
pattern = [1, 0]
slip_at = 120

# one divider edge every period, but cycle 90 runs on the previous bit
[stale_modulus]
pattern = [1, 0, 0, 1, 0, 1, 0, 0]
stale_at = 90

# the divider edge 3.7 ns behind the clock in every period
[known_lag]
pattern = [1, 0, 0, 1, 0, 1, 0, 0]
lag_ns = 3.7
expect_low_margin_ns = 3.1
expect_high_margin_ns = 6.3

# unequal lags near both window edges, the lower ones first
[spread_lags_low_first]
pattern = [1, 0]
lag_ns = 5.0
lag_at = { 20 = 1.5, 60 = 1.2, 100 = 8.4, 150 = 8.7 }
expect_min_ns = 1.2
expect_max_ns = 8.7

# the same lags, the upper ones first
[spread_lags_high_first]
pattern = [1, 0]
lag_ns = 5.0
lag_at = { 20 = 8.7, 60 = 8.4, 100 = 1.2, 150 = 1.5 }
expect_min_ns = 1.2
expect_max_ns = 8.7

# the divider edge of period 120 comes 0.5 ns before its clock edge
[early_slip]
pattern = [1, 0]
lag_at = { 120 = -0.5 }

# the same bitstream at -50 mV and +50 mV, as from a dead V-to-I
[equal_ratio]
pattern = [1, 0]
vin = [-0.05, 0.05]
centre_mhz = 250.0

# cut after 1.2 us, as a run that died
[truncated]
pattern = [1, 0]
cut_ns = 1200.0

# VCO start-up: periods from EN, settling to 4 ns at the 9th edge
[startup_slow_first]
periods_ns = [7.0, 6.0, 5.2, 4.6, 4.3, 4.25, 4.1, 4.05, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0]
expect_ns = 34.35

[startup_fast_first]
periods_ns = [2.0, 2.5, 3.1, 3.5, 3.7, 3.9, 3.95, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0, 4.0]
expect_ns = 17.8

# tone with white noise: SNDR = A^2 N / (4 n sigma^2) over n noise bins
[tone_noise]
samples = 262144
sample_rate = 100e6
tone_hz = 12e3
amplitude = 0.5
sigma = 0.0079
seed = 7
expect_db = 60.21

# 10-bit quantised full-scale sine, 61.96 dB over the whole band
[quantised_sine]
samples = 262144
sample_rate = 100e6
tone_hz = 1.013e6
bits = 10
band = 50e6
expect_db = 61.96
