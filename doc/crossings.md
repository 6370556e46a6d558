# Crossings

The specification asks, before the corners count as closed, for each block's shortest bench
once, outside CI, at the crossings that its ranges allow: slow and cold, fast and hot at
low supply, passives against transistors. This page records them.

## 1. Runs

All on the drawn core's extraction (merged-finger Magic netlist), bias, buffer and divider
as schematics; `make crossings` (records/crossings.toml, which includes signoff/kawvo.toml
and adds the corners below) and `make mismatch-ss-cold`, 2026-12-25, tree of commit
f7474ac. Three osc runs of `make crossings` (ss_cold_low code 0 and 15, ss_hot_low code 0)
hit signoff's 30-minute time-out while the CI run held every core; they were run again
alone (`signoff sim records/crossings.toml osc --corner ss_cold_low,ss_hot_low`), and the
figures below are from that second run.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold_low | ss | 1.71 V | -40 C | low |
| ss_hot_low | ss | 1.71 V | 85 C | low |
| ff_hot_lowv | ff | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| sf | sf | 1.8 V | 27 C | nominal |
| fs | fs | 1.8 V | 27 C | nominal |

## 2. Core, tank and bias: osc bench (codes 8, 0 and 15, control 0.9 V)

The tail margin at ss with passives low is review R10's case; the plan's budget is 50 mV.

| crossing | tail margin (mV), code 8 / 0 / 15 | VCO at code 8 (MHz) | amplitude at code 8 (V peak) | swing (V pp) | duty (%) | divides by 4 |
|---|---|---|---|---|---|---|
| ss_cold_low | 163.0 / 172.9 / 156.7 | 413.8 | 1.06 | 1.753-1.758 | 49.3-50.7 | yes |
| ss_hot_low | 107.8 / 119.8 / 100.7 | 412.3 | 1.04 | 1.744-1.749 | 48.6-49.5 | yes |
| ff_hot_lowv | 103.6 / 118.1 / 94.9 | 376.5 | 1.02 | 1.733-1.739 | 47.8-48.7 | yes |
| sf | 148.8 / 161.3 / 141.4 | 393.8 | 1.07 | 1.831-1.836 | 49.3-50.6 | yes |
| fs | 147.2 / 160.3 / 139.2 | 393.6 | 1.08 | 1.832-1.838 | 48.3-48.9 | yes |

Before the repair (review R10, old replica): 18 mV at ss_hot_low and 41 mV at ss_cold_low.

## 3. Wake-up: wake bench (code 15, the slower code)

The kick-start's release at ss with passives low is review R17's case.

| crossing | t90 (ns) | buffer (ns) | first gain (ns) |
|---|---|---|---|
| ss_cold_low | 154.9 | 154.0 | 19.2 |
| ss_hot_low | 70.8 | 67.4 | 3.3 |
| ff_hot_lowv | 55.2 | 52.7 | 24.0 |
| sf | 72.1 | 65.0 | 0.4 |
| fs | 53.2 | 43.3 | 1.0 |

## 4. Gate oxide: stress bench (code 0, control 0.3 V)

| crossing | slices 1 / 2 / 3 (V) | off bank switch (V) | pair (V) | largest (V) | gate to n-well, read only (V) |
|---|---|---|---|---|---|
| ff_cold | 1.566 / 1.712 / 1.856 | 1.834 | 1.226 | 1.856 | 2.187 |
| ss_cold_low | 1.558 / 1.685 / 1.808 | 1.849 | 1.477 | 1.849 | 2.012 |
| ff_hot_lowv | 1.423 / 1.546 / 1.668 | 1.718 | 1.246 | 1.718 | 2.033 |

All under the project's 1.98 V (row gate_oxide). The gate-to-well figure is printed for
reading: while a slice is depleted its depletion region, not the oxide, takes most of it.

## 5. Power-down: pd bench (85 C, every pin)

| crossing | idd_ua (uA) |
|---|---|
| ss_hot_low | 0.0021 |
| ff_hot_lowv | 0.088 |
| sf | 0.0040 |
| fs | 0.066 |

## 6. Stability: loop bench

With the vvar follower's zero resistor at 10 kOhm (doc/failures.md item 44), loop bench
through records/crossings.toml, one run a corner, 2026-12-25 (schematic bias, buffer and
tank varactor side, as the loop bench always is):

| corner | buffer loop (deg) | vvar follower (deg) | replica V-I loop (deg) |
|---|---|---|---|
| ss_cold_low | 68.1 | 62.7 | 97.5 |
| ss_hot_low | 81.5 | 64.8 | 94.6 |
| ff_hot_lowv | 95.2 | 72.9 | 100.6 |
| ff_cold | 94.5 | 61.9 | 98.1 |
| sf | 90.5 | 68.0 | 98.5 |
| fs | 90.0 | 67.8 | 98.9 |
| tt (locked) | 90.2 | 67.8 | 98.7 |
| ss_cold (locked) | 74.4 | 70.8 | 102.6 |
| ss_hot (locked) | 84.9 | 72.2 | 99.2 |
| ff_hot (locked) | 95.0 | 64.0 | 95.8 |

With the 5 kOhm resistor before it, the follower had 59.5 deg at ss_cold_low and 57.9 deg
at ff_cold (make crossings on the drawn core's first CI commit, f7474ac).

## 7. Mismatch at ss_cold

`make mismatch-ss-cold`: the osc bench at ss_cold, code 8, control 0.9 V, 10 seeded
samples (signoff's fixed seeds). The make target's exit status is ignored: `--corner`
also judges main_typical, a row of tt alone, at ss_cold.

| figure | least | greatest | sigma |
|---|---|---|---|
| tail margin (mV) | 91.5 | 195.7 | 30.5 |
| amplitude (V peak differential) | 0.992 | 1.123 | 0.037 |
| duty of each output (%) | 49.84 | 50.84 | 0.30 |
| VCO (MHz) | 377.05 | 377.81 | 0.27 |

## 8. Not run

`make reach` (each band's reach about 0.9 V, review R4) was not run on the drawn core.
