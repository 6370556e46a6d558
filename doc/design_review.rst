Second review of the plan: the cases that held
================================================

The second review read the plan and the specification and simulated nothing. Each case
below was checked by the shortest run that shows it; this page keeps the ones that held
for the plan, in short, with what the design does about them. The runs and their results
are in docs/review.md.

1. Varactor steps above vdd - \|Vtp\|
-------------------------------------

With vctrl on the varactor gates, a slice steps at vctrl = Vtap - \|Vtp\|, and no tap can
sit above vdd: at 1.71 V nothing steps above about 0.85 V, so KVCO would collapse in the
upper half of the range. It held for the plan. The gates now see vvar = 0.35 x vctrl (a
res_high_po divider and a unity-gain follower), and each tap is a pfet follower that tracks
the slices' threshold, so the three steps sit at vctrl of about 0.55, 0.95 and 1.35 V at
every corner. Kept as the kvco row (locked) and the cv bench.

2. Gate oxide of the off bank switches
--------------------------------------

With the switch nodes of an off unit biased at vdd, the tank's swing lifts them to
2.3-2.45 V against a gate at 0 V, and no row checked it. It held for the plan. The off
nodes are biased at vmid, about 1.15 V (a follower, lower at the fast corner), and the
project's own row gate_oxide (stress bench, code 0, control 0.3 V) holds every oxide of
the tank and the pair at 1.98 V or less at every corner.

3. Power-down current without the logic
---------------------------------------

The pd bench measures the analog macro alone; kawvo_cal, with clk_ref still running,
would add its clock tree and leakage. It held. The logic stops clk_ref at its first gate
(the kit's clock gate, enabled only with work to do and never in power-down). The pd
bench with the synthesised logic as kit-cell transistors needs the logic's flow, which is
not built yet: the case stands on the pending list.

4. A short power-down during a search
-------------------------------------

A 2 us pulse of pd inside a window loses counts without any timeout firing, and the
search would end with done, no error and a wrong band. It held for the plan. pd is
captured by an asynchronously set flag while busy: any pulse aborts the search with
error and the old code. Kept as Icarus cases (2 us and 40 ns pulses).

5. Code 0 never counted
-----------------------

When the SAR ends at 0000, the final compare of code 0 against code 1 would use a count
that was never taken on code 0. It held for the plan. The final step counts both codes in
this search (the sum of the two windows against twice the target), whatever the SAR
result. Kept as Icarus cases with f(0) = 404.5 MHz and f(1) = 399.6 MHz, on a first and a
repeated search.
