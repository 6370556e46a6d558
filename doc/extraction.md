# Extraction of the drawn core

The benches simulate the drawn core (kawvo_core) through `build/pex/kawvo_core.spice`,
which `make pex` builds in three steps. Magic extracts the GDS with capacitance only
(`signoff extract layout/extract.toml`, the kit's style `ngspice()`). Then
`scripts/mim_shield.py` removes the met4-over-met3 capacitance that Magic counts across
each MIM's own area, and `layout/merge_fingers.py` merges parallel fingers. Every figure
below is from the layout with the fixed MIMs at 33.3 um unless a line says otherwise.

## 1. The rule that decides

In the extract section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, the MIM's
top plate (capm, type mimcap) lies on plane cap1, and `planeorder cap1 12` puts that plane
after metal5 and metali. The file says that the MIM layers were put out of order on
purpose. Magic lets a plane shield an overlap only when it lies between the two planes
in that order. Nothing lies between metal3 (6) and metal4 (7), so the top plate's met4 is
charged against the bottom plate's met3 by `defaultoverlap allm4 metal4 allm3 metal3
84.03` (aF/um2, variant `()`) over the whole plate. No rule names mimcap, so the capm
plate itself couples to nothing. In silicon capm lies between the two metals, and the
MIM model already holds the plate-to-plate capacitance (2.0 fF/um2 and 0.19 fF/um at tt),
so the area term is counted twice.

`scripts/mim_shield.py` reads that value from the tech file and the area from the GDS: met4
and met3 inside each capm rectangle, which is the top plate less its 0.1 um margin plus
any met4 of the same net that crosses the margin. It subtracts value times area from the
coupling capacitor between each MIM's two plates. The MIMs of one size share their mean
area, because the netlist does not say which capm is which device. The bank units differ
by 0.85 um2 (0.07 fF) where the spines' straps cross their margins. The fringe of the top
plate's edge (`defaultsideoverlap`, 70.52 aF/um) is left in. The script fails when a met4
of another net crosses a capm, when a MIM's size has no capm in the layout, or when the
coupling left would be negative.

## 2. Plate-to-plate capacitance

The table gives, for each pair of MIM plate nets, the schematic's MIM capacitance (the
model at tt), the coupling that Magic extracts between the two plates, and what is left
after the correction. The bank rows sum 15 units each. Magic's figure exceeds the rule
times the area by 6.7 to 22 fF a pair, which is the plates' fringe and the wiring between
the two nets.

| plate nets | MIMs | schematic MIM, fF | Magic, fF | rule x area, fF | left, fF |
|---|---|---|---|---|---|
| tankp, tankn (fixed MIMs) | 2 | 4486.2 | 206.17 | 184.41 | 21.76 |
| tankp, gvp (varactor coupling) | 1 | 16268.4 | 686.18 | 677.98 | 8.20 |
| tankn, gvn (varactor coupling) | 1 | 16268.4 | 687.11 | 677.98 | 9.13 |
| tankp, gpn (pair gate coupling) | 1 | 1945.6 | 88.40 | 79.79 | 8.61 |
| tankn, gpp (pair gate coupling) | 1 | 1945.6 | 90.57 | 79.79 | 10.79 |
| tankp, bank plates a | 15 | 6472.8 | 281.01 | 258.93 | 22.08 |
| tankn, bank plates b | 15 | 6472.8 | 281.11 | 258.93 | 22.17 |
| kc, vss (release timer) | 1 | 168.8 | 13.21 | 6.52 | 6.69 |

Across the whole core, Magic extracts 4895.5 fF of wiring capacitance and the corrected
netlist keeps 2671.1 fF (`signoff run signoff/core.toml`, figure kawvo_core.wiring_fF).

## 3. The tank nets

The schematic has no wiring, so each tank net's extracted wiring capacitance is its
excess over the schematic. The table sums every coupling capacitor on the net.

| net | Magic, fF | corrected, fF |
|---|---|---|
| tankp | 1359.4 | 158.3 |
| tankn | 1403.2 | 202.1 |
| gvp | 1061.0 | 383.0 |
| gvn | 1087.8 | 409.8 |
| gpp | 139.5 | 59.7 |
| gpn | 140.6 | 60.8 |

The tank capacitance that the carrier sees follows from the core bench's frequency at code
8 and 0.9 V with the 20 nH coil (`signoff sim ... core --corner tt`, one run each). The
schematic run used a copy of signoff/core.toml without the core's layout and extraction.

| core netlist, tt | fixed MIM | fvco, MHz | tank capacitance, pF |
|---|---|---|---|
| schematic | 33.3 um | 401.38 | 7.861 |
| Magic's extraction | 33.3 um | 387.49 | 8.435 |
| extraction, shielded term out | 33.3 um | 393.65 | 8.173 |
| Magic's extraction | 32.3 um | 393.96 | 8.160 |
| extraction, shielded term out | 32.3 um | 400.15 | 7.910 |

The shielded term put 0.26 pF across the tank and made the carrier 1.6% slow. The fixed
MIM was sized at 32.3 um on Magic's figure. On the corrected extraction it is 33.3 um,
which puts code 8 at 0.9 V at 393.65 MHz at tt. The wiring that is left adds 0.31 pF to
the schematic's 7.86 pF.

## 4. The runs

With the fixed MIMs drawn at 33.3 um (FW in layout/kawvo_core.py), `signoff run
signoff/core.toml` passed DRC in Magic and KLayout, LVS and pex. The core's area is 96,756 um2, and core_f0 is 377.1 MHz at ss_cold, 393.65 MHz
at tt and 412.2 MHz at ff_hot.
