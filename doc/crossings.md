# Crossings

The specification asks, before the corners count as closed, for each block's shortest
bench once, outside CI, at the crossings the ranges allow: ss cold with passives low, ff hot
at 1.71 V with passives high, and sf and fs on the buffer and divider.

## Run so far

Block benches of the buffer and divider (benches/blocks/buf_div.sp at 400 MHz with 0.35 V
per side on the tank, and benches/loop.sp), schematic, `make -f mk/blocks.mk
blocks-crossings` (corner sections composed in benches/blocks/corners.lib from the kit's
continuous parameter files):

| crossing | swing (V pp) | duty (%) | loop phase margin (deg) |
|---|---|---|---|
| ss, -40 C, 1.71 V, passives low | 1.75 | 49.6 | 68 |
| ff, 85 C, 1.71 V, passives high | 1.73 | 48.1 | 95 |
| sf, 27 C, 1.8 V | 1.83 | 50.4 | 90 |
| fs, 27 C, 1.8 V | 1.83 | 48.2 | 90 |

Every output divided by four there.

## Not run yet

The core, tank and bias at the crossings (the osc and tune benches at ss cold with passives
low and ff hot at 1.71 V with passives high) have not been run: they stand on the pending
list (key `crossings`).
