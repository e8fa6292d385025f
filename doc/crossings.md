# arlight corner crossings

## 1 Runs

The sign-off corners pair slow transistors with high passives and fast
transistors with low passives. The crossings below cover the other
combinations that the specification's ranges allow. Every bench except the
model was run once at each crossing by `make crossings` (sweeps/crossings.toml),
outside CI. The figures below come from the run of 2026-12-21 on commit
8dbfca6, which simulates the extracted core (arlight_core) with the
schematics of the bias block and the loop, read from build/crossings.log.

The crossings are listed in the following table.

| Crossing        | Process | VDD    | Temperature | Passives |
|-----------------|---------|--------|-------------|----------|
| ss_cold_hv      | ss      | 1.98 V | -40 C       | high     |
| ff_hot_lv       | ff      | 1.62 V | 125 C       | low      |
| ss_hot_low_rc   | ss      | 1.62 V | 125 C       | low      |
| ss_cold_low_rc  | ss      | 1.62 V | -40 C       | low      |
| ff_cold_high_rc | ff      | 1.98 V | -40 C       | high     |
| ff_hot_high_rc  | ff      | 1.62 V | 125 C       | high     |

## 2 Results

The worst value at each crossing, over both ranges and the bench's ambient
levels, is given in the following table. The distortion and swing figures
are taken at each crossing's own supply and temperature with 50 uA of
ambient. Every figure meets its limit.

| Figure                        | ss_cold_hv | ff_hot_lv | ss_hot_low_rc | ss_cold_low_rc | ff_cold_high_rc | ff_hot_high_rc | Limit |
|-------------------------------|-----------|-----------|---------------|----------------|-----------------|----------------|-------|
| bandwidth (MHz)               | 17.6      | 29.5      | 29.9          | 32.4           | 17.2            | 17.0           | >= 15 |
| step overshoot (%)            | 0.4       | 11.4      | 12.4          | 8.2            | 0.3             | 2.2            | <= 15 |
| loop phase margin (deg)       | 76.1      | 81.2      | 81.4          | 79.4           | 75.7            | 78.8           | >= 45 |
| 120 Hz rejection, high (dB)   | 49.5      | 45.6      | 45.4          | 49.9           | 49.7            | 45.1           | >= 40 |
| 120 Hz rejection, low (dB)    | 50.5      | 44.9      | 44.5          | 50.0           | 50.7            | 45.2           | >= 30 |
| offset, no mismatch (mV)      | 0.17      | 2.63      | 2.02          | 0.20           | 0.17            | 3.05           | +-30  |
| sink leakage at floor (uA)    | 0.000     | 0.041     | 0.025         | 0.000          | 0.000           | 0.041          | <= 0.3 |
| noise, 50 uA (nA rms)         | 8.8       | 13.0      | 13.0          | 11.1           | 8.8             | 10.8           | <= 20 |
| THD at 1.0 Vpp (%)            | 0.10      | 0.17      | 0.12          | 0.13           | 0.10            | 0.19           | <= 1  |
| swing at 1% THD (Vpp)         | 1.77      | 1.15      | 1.26          | 1.45           | 1.77            | 1.13           | >= 1  |
| power-up (us)                 | 106       | 69        | 73            | 81             | 101             | 95             | <= 200 |
| acquisition (us)              | 61        | 49        | 51            | 42             | 61              | 71             | <= 200 |
| link bit errors               | 0         | 0         | 0             | 0              | 0               | 0              | 0     |

The transimpedance stays within 84.6 to 88.0 dBOhm and 64.7 to 68.0 dBOhm,
and the step between ranges within 19.91 to 20.07 dB.

The lowest bandwidth, 17.0 MHz, is the high range with 50 uA of ambient at
ff_hot_high_rc, where R_f C_f is largest and the faster amplifier peaks
least. The same crossing is a corner of the drawn core's own configuration,
where the core alone gives 17.17 MHz. Against the earlier run on the
schematic with estimated wire loads, the extracted core lowers the bandwidth
by at most 0.7 MHz (low range at ss_hot_low_rc) and raises the overshoot by
at most 0.8 points (12.4% against 11.6% at ss_hot_low_rc).

## 3 Findings

With the first 1.46 pF low-range feedback capacitor, the low range's step
overshoot reached 15.4% at ss_hot_low_rc and 13.7% at ff_hot_lv, in the
first crossing run on the schematic. The capacitor was raised to 2.2 pF
(design notes, section 9), and ss_hot_low_rc became a corner of the sign-off
configuration, so every row without its own corner list is judged there in
CI. The run with the extracted core found no new failure.
