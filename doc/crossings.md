# Crossings outside CI

The corners of CI pair slow devices with cold and low supply, and fast devices with hot and high supply.
The specification's ranges also allow the crossings below, which were run once on the block testbenches
in `benches/blocks/` (plain ngspice through `make block`, passives at their nominal corner). Figures are
from the schematic.

| Block testbench | ff, VDD 3.0 V, 85 C | ss, VDD 3.6 V, -40 C |
|---|---|---|
| `level_shifter` | rise 0.25 ns, fall 4.0 ns, OUT low with VDDL absent | rise 0.52 ns, fall 3.6 ns, OUT low with VDDL absent |
| `nocg` (reworked NOCG) | dead time 26.6 ns, nesting 4.6 / 6.6 ns, idle 0.15 pC a cycle | dead time 15.4 ns, nesting 2.4 / 4.0 ns, idle 0.16 pC a cycle |
| `fire_capacity` | 3/4 from +2.0 V moves 119.5 pC a fire (at least 100 needed) | 3/4 from +2.0 V moves 359 pC a fire (0.7 V of headroom) |
| `comparator` (first comparator) | decision 23 / 31 ns, band 2.5 to 2.9 mV | decision 12 / 14 ns, band 3.5 to 4.2 mV |

The reworked comparator, the sense dividers against their own passive corners, and `fire` (charge per
ratio) have not been run at the crossings. The dead time at ss with VDD 3.6 V (15.4 ns) is the smallest
seen, and still more than twice the largest driver skew measured (about 0.2 ns).
