# Crossings

Before the corners count as closed, each block's shortest bench is run once, outside CI,
at the crossings that its ranges allow: slow and cold, fast and hot at low supply, and
passives against transistors. This page records those runs for the rebuilt bias.

## 1. Runs

Every figure below comes from the working tree of 2026-12-26 on top of commit 1103fec,
with the new bias (spice/bias.spice and spice/tank.spice as uncommitted in that tree). The
core, buffer and divider are their extracted netlists (build/pex, Magic, capacitance only),
and the bias is its schematic. The loop bench includes its own schematic buffer, bias and
tank, as it always does. `make crossings` ran every bench to the end (records/crossings.toml,
which includes signoff/kawvo.toml and adds the corners below), and `make mismatch-ss-cold`
followed it. The netlists in spice/ and build/pex, the benches
run and signoff/kawvo.toml were unchanged from the start of the first run to the end of
the last.

One osc run failed in its post (ff_hot_lowv, code 0, see section 9). It was run again alone
(`signoff sim records/crossings.toml osc --corner ff_hot_lowv`) and failed again with the
same figures. No run timed out.

The crossings are defined in the following table.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold_low | ss | 1.71 V | -40 C | low |
| ss_hot_low | ss | 1.71 V | 85 C | low |
| ff_hot_lowv | ff | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| sf | sf | 1.8 V | 27 C | nominal |
| fs | fs | 1.8 V | 27 C | nominal |

## 2. Core, tank and bias: osc bench (codes 8, 0 and 15, control 0.9 V)

The tail margin at ss with passives low is review R10's case, and its budget is 50 mV.
The osc bench gave the following figures. Swing and duty span both outputs at every code
that returned figures.

| crossing | tail margin (mV), code 8 / 0 / 15 | VCO at code 8 (MHz) | amplitude at code 8 (V peak) | swing (V pp) | duty (%) | divides by 4 |
|---|---|---|---|---|---|---|
| ss_cold_low | 159.2 / 168.3 / 153.3 | 414.1 | 1.07 | 1.780-1.785 | 49.1-50.3 | yes |
| ss_hot_low | 102.5 / 114.0 / 95.7 | 412.5 | 1.06 | 1.759-1.766 | 48.3-49.3 | yes |
| ff_hot_lowv | 101.6 / none / 93.3 | 375.3 | 1.04 | 1.741-1.745 | 48.5-48.9 | codes 8 and 15 |
| sf | 144.6 / 156.0 / 137.9 | 393.1 | 1.08 | 1.845-1.851 | 49.1-50.4 | yes |
| fs | 144.5 / 156.9 / 136.9 | 393.3 | 1.09 | 1.845-1.852 | 48.4-49.1 | yes |

The divided output at code 8 lies between 93.81 MHz (ff_hot_lowv) and 103.52 MHz
(ss_cold_low), inside row main_corners. Running power is 3.80-4.22 mW. At ff_hot_lowv
the carrier still moves late in the window. Its two half-windows differ by 0.086 MHz at
code 8 and 0.070 MHz at code 15 (the post's limit is 0.1 MHz), against 0.008 MHz or less
at the other crossings, and by 0.111 MHz at code 0, where the post stopped.

## 3. Wake-up: wake bench (code 15)

The kick-start's release at ss with passives low is review R17's case. The wake bench gave
the following times from release.

| crossing | t90 (ns) | buffer (ns) | first gain (ns) |
|---|---|---|---|
| ss_cold_low | 194.4 | 195.4 | 31.7 |
| ss_hot_low | 87.9 | 64.5 | 31.0 |
| ff_hot_lowv | 64.6 | 56.6 | 27.5 |
| sf | 100.1 | 85.2 | 37.0 |
| fs | 75.8 | 48.6 | 1.5 |

Every time is well inside the 1000 ns of rows wake_t90 and buf_startup.

## 4. Gate oxide: stress bench (code 0, control 0.3 V)

The stress bench gave the following largest oxide voltages while running.

| crossing | slices 1 / 2 / 3 (V) | off bank switch (V) | pair (V) | largest (V) | gate to n-well, read only (V) |
|---|---|---|---|---|---|
| ff_cold | 1.553 / 1.699 / 1.843 | 1.828 | 1.233 | 1.843 | 2.182 |
| ss_cold_low | 1.545 / 1.674 / 1.797 | 1.837 | 1.484 | 1.837 | 2.005 |
| ff_hot_lowv | 1.412 / 1.535 / 1.656 | 1.702 | 1.245 | 1.702 | 2.028 |

All are under the project's 1.98 V (row gate_oxide). The gate-to-well figure is printed for
reading only, because while a slice is depleted its depletion region, not the oxide, takes
most of that voltage.

## 5. Power-down: pd bench (85 C, every pin)

The pd bench runs at 85 C at every crossing (the row's own temperature) and includes the
band search logic from kit cells on its own supply. Each figure is the worse of codes 0000
and 1111, and the code pins read both codes at every crossing.

| crossing | idd_ua (uA) | macro (uA) | search logic (uA) |
|---|---|---|---|
| ss_hot_low | 0.073 | 0.0024 | 0.070 |
| ff_hot_lowv | 0.173 | 0.079 | 0.094 |
| sf | 0.092 | 0.0064 | 0.085 |
| fs | 0.138 | 0.045 | 0.093 |

The largest, 0.173 uA at ff_hot_lowv, is under the 1 uA of row pd_current.

## 6. Stability: loop bench

The vvar follower is measured in both of its states. It is driven from the attenuator while
running and from the wake divider's tap during the bypass, and row vvar_loop_pm takes the
lower margin. The loop bench gave the following phase margins.

| crossing | buffer loop (deg) | vvar follower, running (deg) | vvar follower, bypass (deg) | replica V-I loop (deg) |
|---|---|---|---|---|
| ss_cold_low | 68.1 | 103.2 | 74.9 | 97.5 |
| ss_hot_low | 81.5 | 101.4 | 77.1 | 94.6 |
| ff_hot_lowv | 95.2 | 98.9 | 89.6 | 100.6 |
| ff_cold | 94.5 | 101.0 | 78.4 | 98.1 |
| sf | 90.5 | 105.2 | 82.9 | 98.5 |
| fs | 90.0 | 104.8 | 83.4 | 98.9 |

Every margin is above the 60 deg of rows buf_loop_pm and vvar_loop_pm. The least are
68.1 deg (buffer) and 74.9 deg (follower during the bypass), both at ss_cold_low.

## 7. Tuning port: tpole bench (code 8, control 0.9 V)

The tpole bench takes the macro's operating point with pd low and the tank not oscillating,
then runs .ac from the control pin to the mean of the two varactor gates. The input
capacitance is read from the pin's current at 100 kHz, and the input current is the DC
current into the pin. The bench gave the following figures.

| crossing | pole (kHz) | low-frequency gain | peaking (dB) | dip below pole/4 (dB) | input capacitance (pF) | input current (nA) |
|---|---|---|---|---|---|---|
| ss_cold_low | 3440 | 0.3495 | 0 | 0.32 | 2.96 | 37.6 |
| ss_hot_low | 3322 | 0.3497 | 0 | 0.25 | 2.95 | 35.5 |
| ff_hot_lowv | 1975 | 0.3491 | 0 | 0.25 | 3.75 | 25.7 |
| ff_cold | 3288 | 0.3497 | 0 | 0.24 | 2.92 | 35.1 |
| sf | 2583 | 0.3493 | 0 | 0.26 | 3.34 | 30.1 |
| fs | 2585 | 0.3493 | 0 | 0.26 | 3.35 | 30.1 |

The lowest pole, 1975 kHz at ff_hot_lowv, is above the 1000 kHz of row tuning_pole. Up to
the pole the response never rises above its low-frequency gain. At sf both operating points were found
only by true gmin stepping, after dynamic gmin stepping had failed.

## 8. Mismatch at ss_cold

`make mismatch-ss-cold` runs the osc bench at ss_cold (ss, 1.71 V, -40 C, passives high),
code 8 and control 0.9 V, with 10 seeded samples (signoff's fixed seeds). The make target's
exit status is ignored, because `--corner` also judges main_typical, a row of tt alone, at
ss_cold. The samples spread as follows.

| figure | least | greatest | sigma |
|---|---|---|---|
| tail margin (mV) | 81.2 | 177.1 | 30.6 |
| amplitude (V peak differential) | 1.003 | 1.151 | 0.044 |
| duty of each output (%) | 49.44 | 50.79 | 0.40 |
| VCO (MHz) | 375.79 | 376.76 | 0.32 |

Every sample settled (half-windows 0.033-0.053 MHz apart) and row buf_duty_mismatch holds
at ss_cold. Without mismatch the same run gave 129.4 mV of tail margin and 376.41 MHz.

## 9. Rows missed at a crossing

One run gave no value with the osc bench's first window, so three rows were missed at one
crossing:

- buf_swing, buf_duty and div_ratio at ff_hot_lowv, code 0. The osc post stopped because the
  carrier had not settled. Its two half-windows after 600 ns gave 420.2711 and 420.3824 MHz,
  0.111 MHz apart against the post's 0.1 MHz. The rerun alone gave the same figures.

The post had already printed 1.749 V of swing, 47.88-47.94 % of duty and a ratio of
3.99996 for that run, which would meet those rows, but they are not accepted while the
carrier is moving. In 50 ns windows of the same run's waveform the carrier falls from
420.61 MHz (300-350 ns) to 419.87 MHz (500-550 ns), then rises to 420.36 MHz (750-800 ns)
and 420.39 MHz (900-1000 ns). Codes 8 and 15 at ff_hot_lowv show the same dip, and sf at code 0
shows a shorter one that has ended by about 650 ns. The dip's timing matches the end of the
0.4-0.6 us bypass after release, which this bench does not probe, so this run does not
establish its cause.

A probe run at ff_hot_lowv, code 0 (node voltages saved, outside the record) shows the
cause. While the bypass holds, the wake divider's 37 uA through the bench's 1 kOhm driver
holds the control pin 37 mV low, and vdiv follows the tap at 0.35 of that. When the bypass
ends (540 ns there), the pin recovers at once and the attenuator passes the step, and the
carrier follows vvar's 12 mV step with about 150 ns. The osc bench's window was then moved
to 700-1000 ns (signoff/kawvo.toml). The post, rerun on the same waveform with that window,
gives 0.035 MHz between the halves, 1.749 V of swing, 47.89-47.94 % of duty and a ratio of
3.99999, so the three rows are met there. At the locked corners the move changes fdiv by at
most 0.005 MHz (posts rerun on the waveforms of the same one-corner runs).

Signoff also printed main_typical as missed at ff_hot_lowv (93.81 MHz) and, in the mismatch
run, at ss_cold (94.10 MHz). That row belongs to tt alone and is judged at these corners only
because `--corner` replaces each row's corners, so it is not a miss. Row main_corners holds
at both.

## 10. Not run

`make reach` (each band's reach about 0.9 V, review R4) was not run on this circuit. The
locked corners (tt, ss_cold, ss_hot and ff_hot) are not part of this record, except for
ss_cold in section 8.
