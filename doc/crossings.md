# Crossings outside CI

The corners of CI pair slow devices with cold and low supply, and fast devices with hot and high supply.
The specification's ranges also allow the crossings below, which were run once on the block testbenches
in `benches/blocks/` (plain ngspice through `make block`, passives at their nominal corner). Figures are
from the schematic unless a row says otherwise.

| Block testbench | ff, VDD 3.0 V, 85 C | ss, VDD 3.6 V, -40 C |
|---|---|---|
| `level_shifter` | rise 0.25 ns, fall 4.0 ns, OUT low with VDDL absent | rise 0.52 ns, fall 3.6 ns, OUT low with VDDL absent |
| `nocg` (reworked NOCG) | dead time 26.6 ns, nesting 4.6 / 6.6 ns, idle 0.15 pC a cycle | dead time 15.4 ns, nesting 2.4 / 4.0 ns, idle 0.16 pC a cycle |
| `fire_capacity` | 3/4 from +2.0 V moves 119.5 pC a fire (at least 100 needed) | 3/4 from +2.0 V moves 359 pC a fire (0.7 V of headroom) |
| `comparator` (first comparator) | decision 23 / 31 ns, band 2.5 to 2.9 mV | decision 12 / 14 ns, band 3.5 to 4.2 mV |
| `comparator` (reworked comparator), VDDL 1.6 V at ff and 1.95 V at ss | decision 66 / 89 ns, band 3.07 to 3.23 mV, offset -0.05 mV, supply shift 0.002 mV, 0.49 uA on VDD and 0.065 uA on VDDL | decision 42 / 52 ns, band 2.82 to 3.06 mV, offset -0.05 mV, supply shift 0.001 mV, 0.48 uA on VDD and 0.072 uA on VDDL |
| `divider` | ratio error 372 ppm, string 2.85 Mohm, tap time constant 0.62 us, both taps alike | the same figures to four digits |
| `fire`, extracted power stage, VDDL 1.6 V at ff and 1.95 V at ss | largest fire 344 pC (3/4 from VDD) and 333 pC (1/4 from 0 V) against 300 pC, plates 0.26 V above VDD and 0.20 V below VSS at most | largest fire 416 pC (3/4 from VDD), 401 pC (1/4 from 0 V), 351 pC (ratio 0) and 337 pC (ratio 1) against 300 pC, plates 0.33 V above VDD (3/4) and 0.22 V below VSS at most |

The rows for the reworked comparator, the divider and `fire` were run as
`make block BENCH=name CORNER=ff VDD=3.0 VDDL=1.6 TEMP=85` and
`make block BENCH=name CORNER=ss VDD=3.6 VDDL=1.95 TEMP=-40`, so VDDL sits at the same end of its range
as VDD. The comparator's decision times are for 1 mV at a tap common mode of 0.3 V and 1.2 V, and its band is
the BAND_UP and BAND_DN offset at both common modes (3 mV aimed, 30% allowed). Every comparator figure
is within its target at both crossings.

`fire` misses its 300 pC limit at both crossings. At the ff crossing only 1/4 from 0 V and 3/4 from VDD
miss, the two points at the full VDD/4 headroom that are already open at the corners of CI. At the ss
crossing the 3.6 V supply widens every headroom, so ratio 0 and ratio 1 miss as well, and the plate of
3/4 rises 0.33 V above VDD, which is 33 mV beyond the 0.3 V allowed. The power stage in these runs is
the extracted layout (capacitance only), and the drivers and NOCG are schematics.

The divider's figures do not move with the crossing, so its row shows nothing new. The divider contains
only `res_xhigh_po` units and fixed capacitors, ngspice drops that resistor's temperature coefficient,
and `scripts/wrap_deck.py` loads the passives of the device corner's `.lib` section, which are nominal.
The passive crossing (resistor and capacitor corners taken opposite to the devices) could therefore not
be run for the divider or any other block, because `scripts/wrap_deck.py` has no setting for the passive
corner. The sense dividers see their own high and low resistor corners only in sign-off, where ss takes
high and ff low.
