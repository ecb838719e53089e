# Power stage layout

The power stage `power_stage` is drawn by `layout/power_stage.py`, a short klayout.db script with no PCell
library or router. It draws the three flying-capacitor arrays, the fourteen switches and the two return-terminal
switches of `cells/power_stage.spice`, and writes `build/layout/power_stage.gds`.

![Power stage layout](layout.png)

## Floorplan

The cell is 788.8 um wide and 262.3 um high. The three MIM arrays fill the top 206 um, side by side, with C1 on the
left. A channel of ten met2 tracks, 3 um wide on a 4 um pitch, runs under the arrays along the whole cell and
carries every net that joins a switch to a plate, a supply or the output. The switches form one row under the
channel, PMOS first in a single n-well and NMOS after it, and occupy the left 257 um of the cell.

| Track, bottom first | Joins |
|---|---|
| VSS, VDD | sources of the rail and return switches, every tap ring |
| RET, OUT | the return terminal and the output |
| B3, T3, B2, T2, B1, T1 | the plates of C3, C2 and C1 |

Each switch is a row of 5 um fingers with l = 0.5 um that share source and drain diffusion, so a switch of m
fingers has m + 1 contacted strips. Each strip rises on its own met1 wire into the channel and lands on its
net's track through a column of via1 cuts. The gates are contacted below the diffusion, joined on li1 and on a
met1 bar, and brought to the lower edge of the cell as the gate pin. Every switch sits inside its own tap
ring (n-tap to VDD for PMOS, p-tap to VSS for NMOS), and the whole row is covered by the thick-oxide marker.

| Switch | Fingers | Switch | Fingers |
|---|---|---|---|
| S1, S2, S3 (PMOS) | 14 each | S4, S5, S6 (NMOS) | 6 each |
| S7P to S12P | 3, 5, 4, 5, 4, 5 | S7N to S12N | 2, 1, 2, 2, 2, 2 |
| S13P, S14P | 8 each | S13N, S14N | 4 each |
| SRP (return to VDD) | 80 | SRN (return to VSS) | 40 |

## Flying capacitors

Each capacitor is a regular array of equal 50 um by 50 um units of `sky130_fd_pr__cap_mim_m3_1` on a 52 um pitch.
C1 has 20 units in 4 rows of 5, C2 has 18 units in 3 rows of 6, and C3 has 12 units in 3 rows of 4. The bottom
plates of an array share one met3 sheet and the top plates one met4 sheet, with via3 cuts on a 2 um grid inside
every unit. A 5 um met3 strip takes the bottom plate down to its track, and a 5 um met4 strip with a via stack
takes the top plate down to its own. The arrays are 6 um apart, which keeps each capacitor further than the 1.34 um that Magic asks
from the other arrays' met3.

The MIM units cover 125,000 um2, 60 % of the cell. The empty strip above C2 and C3 comes from C1's fourth row.

## Pins

Every pin is labelled on metal in the top cell.

| Pin | Layer | Place |
|---|---|---|
| VDD, VSS, OUT, RET | met2 | left end of their tracks |
| G1B to G3B, G4 to G14, G7B to G14B, RETN, RETPB | met1 | lower edge, under the centre of their switch |

The plates T1 to T3 and B1 to B3 are inner nets and have no pins.

## Verification

Run `make layout` to write the GDS and run `signoff run signoff/power_stage.toml`. Use `make layout-gds` for the
GDS alone and `make layout-image` to redraw the picture above. The configuration checks the kit's KLayout deck and
Magic's full rules, matches the layout against `cells/power_stage.spice` in Netgen, extracts capacitance only, and
simulates the extracted netlist on its bench at the three corners.

The figures below come from `signoff run signoff/power_stage.toml` on 2026-12-22 (verdict SIGNOFF PASS).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 74 devices and 28 ports match |
| Area | 206,897 um2 |
| Extracted wiring capacitance | 14,937 fF |
| Planted fault (C3 bottom plate without its via2) | caught by LVS |

Most of the extracted capacitance lies between the plates of each capacitor (4.5 pF on C1, 4.1 pF on C2 and
2.7 pF on C3) and in parallel with it. The bottom plates see 0.79 pF, 0.71 pF and 0.49 pF to the substrate, the top
plates 0.10 to 0.13 pF.

The bench `benches/blocks/power_stage_fire.sp` drives the stage alone through 100 ohm gate sources with 2 ns
edges. It fires ratio 1/2 once into 100 nF with 20 mohm of ESR, starting from OUT at VDD/3, the largest headroom
of 1/2, with C1 charged as phase 2 leaves it.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Charge of one 1/2 fire, extracted layout | 160 to 300 pC | 207.8 pC | 193.1 pC | 212.7 pC |

On the schematic without the estimated loads the same bench gives 201.8 pC at tt, and the extracted layout 3 %
more. Its plate-to-plate wiring capacitance adds 4.5 % to C1. With wire resistance extracted as well
(`parasitics = "rc"` in a copy of the configuration, `signoff sim` at ss) the figure falls to 176.3 pC, still
within the row.

## Wire loads of schematic runs

LVS refuses ideal capacitors, so the estimated plate and wire loads are no longer in `power_stage`. They are kept
in the subcircuit `power_stage_loads` of `cells/power_stage_loads.spice`, whose pins are the six plates, OUT and
VSS. Runs that simulate the drawn stage take the extracted netlist instead, which holds the real values.
