# Charge-flow analysis

The `analysis` package models the gearbox as a two-phase switched-capacitor converter and tells you which ratio the channel should use at any operating point. It reads the switch sets of every ratio from the controller's enable decode (`rtl/controller.sv`) and the switches and MIM arrays from the power stage netlist (`cells/power_stage.spice`), so a change to either file reaches the analysis without an edit. Unless a figure is marked as schematic, it comes from the model (the analysis run on the drawn schematic values), never from the extracted layout.

## Method

For each ratio code the package writes the charge-balance equations of the topology: charge is conserved at every plate in each phase, every flying capacitor returns to its charge over the period, and one unit of charge reaches OUT per period. The solution gives the capacitor vector a_c and the switch vector a_r, and the charge drawn from VDD gives the ratio itself. A decode whose equations have no unique solution, or whose ratio differs from the one its code claims, stops the analysis with an error.

| Code | Ratio | Phase 1 switches | Phase 2 switches | a_c (C1, C2, C3) |
|---|---|---|---|---|
| 0 | 0 | | S4 S8 | 0, 0, 0 |
| 1 | 1/4 | S1 S12 S13 S14 | S4 S5 S6 S7 S9 S11 | 1/4, 1/4, 1/4 |
| 2 | 1/3 | S1 S10 S13 | S4 S5 S7 S9 | 1/3, 1/3, 0 |
| 3 | 1/2 | S1 S8 | S4 S7 | 1/2, 0, 0 |
| 4 | 2/3 | S1 S2 S8 S10 | S5 S7 S13 | 1/3, 1/3, 0 |
| 5 | 3/4 | S1 S2 S3 S8 S10 S12 | S6 S7 S13 S14 | 1/4, 1/4, 1/4 |
| 6 | 1 | | S1 S7 | 0, 0, 0 |

The output resistance of a ratio at f = 1 MHz of fires is

- R_SSL = sum(a_c,i^2 / (C_i f)),
- R_FSL = sum(R_j a_r,j^2) / (f t_phase),
- R_out = sqrt(R_SSL^2 + R_FSL^2).

The phase time t_phase is 220 ns. A fire runs PH1 in one half of a 2 MHz cycle and PH2 in the next, and the OUT and link switches conduct only in the nested phases, which are shorter than the half cycle by the dead time and the nesting margins (about 30 ns at tt). With phases that fill the fire period (t_phase = 1/(2f)) the expression is the usual 2 sum(R_j a_r,j^2). At 1 MHz of fires the FSL term is therefore 2.27 times larger than the usual formula gives.

One fire from the ratio's steady state moves q = dV / (R_out f) into OUT, where dV is the headroom between r x VDD and V(OUT). The capacity of a ratio is q f, the current it carries at one fire every other clock cycle.

The switch on-resistance R_j comes from ngspice DC sweeps of one w=5 l=0.5 finger of the kit's nfet_g5v0d10v5 and pfet_g5v0d10v5, gate at the full rail and 5 mV across, with the pass level swept from 0 to VDD in 0.1 V steps at 3.0, 3.3 and 3.6 V for each corner. `python3 -m analysis.measure_switches --write-table` runs them, writes `build/analysis/switch_resistance.csv` and regenerates `analysis/switch_table.py`, which the analysis imports. Each switch is the parallel of its NMOS and PMOS fingers at the potential it passes in its phase (a transmission gate to OUT at the OUT voltage, a link at the plate level that the other phase's charge sets).

The MIM capacitance follows the kit's cap_mim_m3_1 parameters, with 2.00 fF/um2 and 0.15 um added to each side of a unit at tt. The project's ss corner takes the kit's high capacitor set (2.23 fF/um2, 0.245 um) and ff the low one (1.78 fF/um2, 0.055 um), as sign-off does. Note that the kit's own `.lib ss` and `.lib ff` keep the nominal capacitors, so a plain block run at those corners does not move the MIM value. You give the analysis typical values, and it takes them to each corner through the 50 um by 50 um unit.

| Corner | VDD | Temperature | VDDL | MIM unit | C1, C2, C3 as drawn |
|---|---|---|---|---|---|
| tt | 3.3 V | 27 C | 1.8 V | 5.030 pF | 100.6, 90.5, 60.4 pF |
| ss | 3.0 V | -40 C | 1.6 V | 5.630 pF | 112.6, 101.3, 67.6 pF |
| ff | 3.6 V | 85 C | 1.95 V | 4.460 pF | 89.2, 80.3, 53.5 pF |

## Gear selection

`best_ratio(vout, iout, vdd, corner)` returns the ratio code for a point, and `gear()` returns the same choice with its direction, headroom, capacity, charge per fire, a flag and the reason. The cell voltage vout is V(OUT) - V(RET). For vout >= 0 the return terminal is at VSS and V(OUT) = vout, below zero it is at VDD and V(OUT) = VDD + vout. The direction is UP for iout >= 0 and DOWN otherwise.

In UP the analysis takes the lowest ratio with r x VDD above V(OUT) that meets all of these rules, and in DOWN the highest ratio below V(OUT):

- It carries at least 1.36 times |iout| at 1 MHz of fires (the capacity margin below), with a floor of 2 uA for the divider and leakage load.
- Its series stack fits (below).
- One fire moves at most 300 pC, which is 3 mV on the 100 nF output capacitor.

Ratios 0 and 1 are tried only after every other ratio on the firing side has failed. A series stack fits when no plate leaves -0.3 V to VDD + 0.3 V as the rail and link switches of one phase close on the charge that the other phase left. The analysis derives the limits from the topology, and they come out as follows.

| Ratio | Stack fits when |
|---|---|
| 1/4 | 3 V(OUT) <= VDD + 0.3 V |
| 1/3 | 2 V(OUT) <= VDD + 0.3 V |
| 2/3 | 2 (VDD - V(OUT)) <= VDD + 0.3 V |
| 3/4 | 3 (VDD - V(OUT)) <= VDD + 0.3 V |

When no ratio meets the rules the choice is flagged, and the rules are relaxed in this order: a ratio that carries the load without the margin, then such a ratio above 300 pC a fire, then the firing-side ratio of most capacity whose stack fits. The reason names the rule that gave way.

### Capacity margin

The margin lets a ratio pull OUT back from a disturbance before the controller gives up on it. After 15 judged fires in a row that leave OUT on the firing side (STRONG_FIRES in the controller), the gear steps to the end ratio. While a ratio that carries k times the load I pulls in, it fires every other cycle and takes back (k - 1) I / 100 nF of the deficit. It must take the deficit back within 14 fires, one fewer than the count, so that a band sample can delay one fire. At the rated 50 uA the deficit has two parts.

| Part | Deficit |
|---|---|
| Load step from 0 to 50 uA, for the two cycles before the first fire | 0.5 mV |
| Comparator ripple, the shift of the threshold while fires come every other cycle | 2.0 mV |
| Sum | 2.5 mV |

The margin is therefore k = 1 + 100 nF x 2.5 mV x 1 MHz / (14 x 50 uA) = 1.36 (`model.MARGIN`, built from `STRONG_FIRES`, `LOAD_STEP_DROOP` and `COMPARATOR_RIPPLE`). The 2.0 mV is the shift that the q2 runs showed at ss with the present sense taps, and faster taps can only lower it. The earlier rule of twice the load also covered the slow pull-in from the 2 mV start preset of the benches, which a bench that starts in steady state does not need.

At a lighter load the same multiple pulls in less, in proportion to the load. Every unflagged bench point under 50 uA carries at least 2.5 times its load, so its excess still takes back 2.5 mV within 14 fires at every corner, and the analysis tests check this for every point. If you move STRONG_FIRES in the controller, change the constant in `analysis/model.py` too (a test compares the two).

With the margin of 1.36 no bench point changes its gear at its corner's own supply. The flags of q1, q3, ripple_q2 and ripple_q4 at tt and of ripple_q4 at ss clear. With VDD forced to 3.0 V the gears below change, and every other point keeps its gear.

| Point | Corner | Margin 2 | Margin 1.36 | Capacity of the new gear |
|---|---|---|---|---|
| q1, +2.0 V, +50 uA | tt | 1 | 3/4 | 97.0 uA |
| q1, +2.0 V, +50 uA | ff | 1 | 3/4 | 87.7 uA |
| ripple_q4, -1.0 V, +50 uA | tt | 1 | 3/4 | 97.0 uA |
| ripple_q4, -1.0 V, +50 uA | ff | 1 | 3/4 | 87.7 uA |
| q3, -2.0 V, -50 uA | ff | 0 | 1/4 | 90.2 uA |
| ripple_q2, +1.0 V, -50 uA | ff | 0 | 1/4 | 90.2 uA |

At the ff crossing with VDD at 3.0 V, +2.0 V at -50 uA keeps 1/2, which carries 143 uA.

## Per-ratio figures

The largest headroom of a ratio is the largest distance between r x VDD and V(OUT) at which the selection, without its charge rule, picks that ratio anywhere in 0..VDD in either direction at loads up to 50 uA. R_FSL is given at the no-load point V(OUT) = r x VDD, and the charge is computed at the largest headroom. These figures come from the model (`python3 -m analysis table --corner CORNER`) with the drawn capacitors.

| Ratio | R_SSL tt / ss / ff | R_FSL tt / ss / ff | Largest headroom tt / ss / ff | Charge a fire tt / ss / ff |
|---|---|---|---|---|
| 0 | 0 | 2.26 / 2.00 / 2.45 kohm | 1.85 / 1.76 / 2.01 V | 558 / 344 / 739 pC |
| 1/4 | 2.35 / 2.10 / 2.65 kohm | 0.57 / 0.58 / 0.57 kohm | 0.83 / 0.75 / 0.90 V | 346 / 352 / 335 pC |
| 1/3 | 2.33 / 2.08 / 2.63 kohm | 0.82 / 0.81 / 0.80 kohm | 0.70 / 0.65 / 0.75 V | 273 / 225 / 270 pC |
| 1/2 | 2.49 / 2.22 / 2.80 kohm | 1.55 / 2.68 / 1.28 kohm | 0.72 / 0.66 / 0.79 V | 245 / 237 / 248 pC |
| 2/3 | 2.33 / 2.08 / 2.63 kohm | 1.22 / 1.36 / 1.04 kohm | 0.70 / 0.65 / 0.75 V | 274 / 263 / 270 pC |
| 3/4 | 2.35 / 2.10 / 2.65 kohm | 0.78 / 0.84 / 0.75 kohm | 0.83 / 0.75 / 0.90 V | 342 / 347 / 333 pC |
| 1 | 0 | 2.55 / 2.41 / 2.59 kohm | 1.85 / 1.70 / 2.01 V | 467 / 401 / 539 pC |

Note that 1/4 (in UP from 0 V) and 3/4 (in DOWN up to VDD) exceed 300 pC at every corner, worst at ss, where the high capacitors meet the headroom of VDD/4. The largest headroom of ratios 0 and 1 comes from gaps in which the next ratio is short of the margin while the stacks beyond it do not fit (for example DOWN at 1.85 V on 3.3 V with 50 uA). The selection itself never picks them there, because its charge rule rejects them.

The one-fire block benches on the schematic agree with the model within 10 %. The figures below are the last of four fires from `benches/blocks/fire.sp` at ff and `benches/blocks/fire_capacity.sp` at ss, run on the power stage without its estimated plate loads and with the kit's nominal MIM at both corners, and the model is run with the same nominal MIM. The model is low in the region between the two limits (1/2, and 3/4 at 0.25 V) and high for ratios 0 and 1.

| Ratio, V(OUT), corner | Model | Schematic |
|---|---|---|
| 0 at 0.86 V, ff | 274 pC | 257 pC |
| 1/4 at 0 V, ff | 377 pC | 378 pC |
| 1/3 at 1.8 V, ff | 242 pC | 250 pC |
| 1/2 at 1.2 V, ff | 211 pC | 225 pC |
| 2/3 at 1.8 V, ff | 241 pC | 250 pC |
| 3/4 at 3.6 V, ff | 373 pC | 377 pC |
| 1 at 2.74 V, ff | 293 pC | 267 pC |
| 3/4 at 2.0 V, ss, 3.0 V | 97.7 pC | 103.1 pC |
| 1/4 at 0.8 V, ss, 3.0 V | 20.6 pC | 20.7 pC |

## Gears of the bench points

`benches/points.csv` lists the points that the channel benches run. The gears below come from the model (`python3 -m analysis points --points benches/points.csv --corner CORNER`), and a star marks a flagged choice.

| Point | Cell voltage, current | tt | ss | ff |
|---|---|---|---|---|
| q1 | +2.0 V, +50 uA | 2/3 | 3/4 | 2/3 |
| q2 | +2.0 V, -50 uA | 1/2 | 1/2 | 1/2 * |
| q3 | -2.0 V, -50 uA | 1/3 | 1/4 | 1/3 |
| q4 | -2.0 V, +50 uA | 1/2 | 1/2 | 1/2 * |
| noload | +2.0 V, 0 | 2/3 | 3/4 | 2/3 |
| tracking_pos | +1.5 V, +20 uA | 1/2 | 2/3 | 1/2 |
| tracking_neg | -1.5 V, -20 uA | 1/2 | 1/3 | 1/2 |
| compliance_pos | +2.2 V, +20 uA, VDD 3.0 V | 1 | 1 | 1 |
| compliance_neg | -2.2 V, -20 uA, VDD 3.0 V | 0 | 0 | 0 |
| ripple_half | VDD/3 + 0.05 V, +50 uA | 1/2 | 1/2 | 1/2 |
| ripple_quarter | +0.2 V, +50 uA | 1/4 | 1/4 | 1/4 |
| ripple_zero | 0.24 VDD, -50 uA | 0 | 0 | 0 |
| ripple_one | -0.24 VDD, +50 uA | 1 | 1 | 1 |
| ripple_q2 | +1.0 V, -50 uA | 1/4 | 1/4 | 0 * |
| ripple_q4 | -1.0 V, +50 uA | 3/4 | 3/4 | 1 * |
| pol_change_pos | +0.05 V, +5 uA | 1/4 * | 1/4 * | 1/4 * |
| pol_change_neg | -0.05 V, -5 uA | 3/4 * | 3/4 * | 3/4 * |

The flagged choices at q2 and q4 at ff carry the load but not 1.36 times the load, because 1/2 has only 0.2 V of headroom there and carries 65 uA. At ripple_q2 and ripple_q4 at ff, and at the pol_change points, no ratio carries the load within 300 pC a fire. At tt 2/3 carries 76 uA at q1, 1.52 times the load, because 3/4 does not fit there (3 x 1.3 V against 3.6 V). At ss 3/4 carries 107 uA at q1 on the high capacitors.

## Fire period

A ratio that fires from its steady state moves the charge q of one fire into OUT, and the load takes it away again in T = q / |iout|, which is the steady fire period. The controller fires at most every other cycle, so T is never under 1 us. A load under the 2 uA floor is taken at the floor, so at zero load T is the period at which the divider and leakage need fires. `model.fire_period(vout, iout, vdd, corner)` gives T for the chosen ratio, and `points.periods()` gives it for every point of a points file.

Ratios 0 and 1 at their largest headroom can fire in bursts of two, because a comparator sample half a cycle after a fire can still see OUT on the firing side, and a burst of n fires then lasts n times T. The figures script counts the whole fire periods of every window from one burst start to the next, and every channel bench except noload must hold at least two.

| Point | tt | ss | ff |
|---|---|---|---|
| q1 | 1.52 us | 2.15 us | 2.88 us |
| q2 | 2.29 us | 3.30 us | 1.29 us |
| q3 | 1.60 us | 2.27 us | 2.90 us |
| q4 | 2.39 us | 3.88 us | 1.29 us |
| noload | 38.1 us | 53.6 us | 72.0 us |
| tracking_pos | 2.55 us | 9.30 us | 4.84 us |
| tracking_neg | 2.54 us | 9.81 us | 4.84 us |
| compliance_pos | 12.0 us | 13.6 us | 11.3 us |
| compliance_neg | 11.6 us | 14.0 us | 10.3 us |
| ripple_half | 3.49 us | 3.45 us | 3.51 us |
| ripple_quarter | 5.24 us | 5.16 us | 5.21 us |
| ripple_zero | 5.32 us | 5.31 us | 5.48 us |
| ripple_one | 5.36 us | 5.02 us | 5.85 us |
| ripple_q2 | 1.44 us | 2.27 us | 6.00 us |
| ripple_q4 | 1.40 us | 2.15 us | 6.62 us |
| pol_change_pos | 65.0 us | 65.7 us | 63.3 us |
| pol_change_neg | 64.2 us | 64.7 us | 62.8 us |

A window of length W holds at least two whole periods from any phase of the fires when W is at least 3 T plus the 0.5 us cycle of its last fire. With 2 T it holds two only when a burst starts at its opening edge.

## Capacitor sizing

`python3 -m analysis size` chooses C1, C2 and C3 with scipy.optimize (differential evolution with a fixed seed, then a COBYLA polish). It maximises the capacity margin of 3/4 at +2.0 V on 3.0 V at ss (0.25 V of headroom, 50 uA, 1.36 times the load, FSL included), subject to every capacitor ratio's charge at its largest headroom staying at or under 300 pC at every corner and the MIM area staying under 0.15 mm2 at 2 fF/um2. The 3/4 margin depends only on 1/C1 + 1/C2 + 1/C3, so a small weight on the mean margin of the other +-2.0 V, 50 uA cases sets the split. Where the best margin is negative the command also holds the margin at zero and minimises the 1/4 and 3/4 charge (the capacity-first set). Ratios 0 and 1 have no capacitor and are left out of the constraints.

| Set (typical values) | C1 | C2 | C3 | Area | 3/4 margin at ss | Worst charge a fire |
|---|---|---|---|---|---|---|
| Drawn | 100.6 pF | 90.5 pF | 60.4 pF | 0.126 mm2 | +58.1 % | 1/4 352 pC and 3/4 347 pC (ss), 2/3 274 pC and 1/3 273 pC (tt), 1/2 248 pC (ff) |
| Margin first | 135.4 pF | 87.5 pF | 39.3 pF | 0.131 mm2 | +37.8 % | at most 300 pC for every ratio |

With the margin of 1.36 the margin-first set meets both limits, so the command does not run the capacity-first search. The 1/4 and 3/4 charge at their full VDD/4 headroom and the 3/4 capacity at ss both depend on 1/C1 + 1/C2 + 1/C3 alone. With 300 pC held everywhere, 3/4 carries 93.5 uA at the ss point, 1.87 times the load. The optimum differs from the drawn set in two ways:

- C1 can grow by 35 pF. The smaller margin lowers the largest headroom at which the selection picks 1/2, so the 1/2 charge at ff leaves room, and the optimum sits at 300 pC for 1/3, 1/2 and 2/3. The larger C1 raises 2/3 at q1 tt from +12.3 % to +22.2 % margin.
- C3 must fall from 60 pF to 39 pF, and C2 by 3 pF, to hold 1/4 and 3/4 at 300 pC at ss, which costs the 3/4 margin 20 points.

The drawn cells stay as they are. The drawn set favours the 3/4 capacity at ss and leaves 1/4 and 3/4 about 17 % over the charge limit at their largest headroom. Note that the last table of the command still names its figures the margin over twice the load, although they are the margin over 1.36 times the load.

## Using the analysis in the benches

The benches preset the controller's start ratio from the analysis. Write the include with

    python3 -m analysis include --points benches/points.csv --out build/analysis/gears.inc

Each point gives one parameter, chosen by the corner's VDDL (1.6, 1.8 and 1.95 V at ss, tt and ff):

    .param gear_q1 = {vddl < 1.7 ? 5 : (vddl < 1.9 ? 4 : 4)}

Each corner's gear is evaluated at that corner's VDD, unless the point's vdd column forces a supply, which then applies at every corner. The vout column can be an arithmetic expression of `vdd` (for example `vdd/3+0.05`), and numbers can carry SPICE suffixes (50u). A missing or garbled file, or an unknown corner, fails with a message and a non-zero exit.

| Command | Prints |
|---|---|
| `python3 -m analysis gear --vout 2.0 --iout 50u --vdd 3.3 --corner tt` | `gear = 4` and the reason |
| `python3 -m analysis table --corner tt` | the per-ratio table |
| `python3 -m analysis size` | the sizing (about two minutes) |
| `python3 -m analysis points --points benches/points.csv --corner tt [--vdd 3.0]` | `LABEL = code` for every point |
| `python3 -m analysis period --vout 2.0 --iout -50u --vdd 3.3 --corner tt` | `period_us = 2.285` and `charge_pc = 114.3` |
| `python3 -m analysis periods --points benches/points.csv --corner tt [--vdd 3.0]` | `LABEL_period_us = T` for every point |
| `python3 -m analysis.measure_switches --write-table` | the switch table, from 9 ngspice runs |

The benches also start each flying-capacitor plate where a settled whole fire of its ratio leaves it. Write that include with

    python3 -m analysis.steady --out build/analysis/starts.inc

It holds one parameter a plate (`t1_start` to `b3_start`), chosen by the bench's `gear` and written as a * vdd + b * vstart, where vstart is OUT's start level. A ratio that ends its fire in a parallel phase (0, 1/4, 1/3, 1/2 and 1) leaves each capacitor it pins at that phase's voltage. 2/3 and 3/4 end in their series phase, so each capacitor holds the parallel phase's VDD - V(OUT) less the one charge that the stack passes to OUT, q = (sum of those voltages - V(OUT)) / sum(1/C). A capacitor that a ratio leaves floating starts uncharged, and a floating plate follows the plate it hangs from. `make gears` writes both includes.

The tests in `tests/analysis/` run without ngspice (`python3 -m pytest tests/analysis`).

## Limits of the model

The model leaves out the bottom-plate and gate-drive charge, which lowers the charge into OUT by a few percent. The sqrt(R_SSL^2 + R_FSL^2) combination is an approximation in the region between the two limits, which is where most ratios run here. The switch resistance is taken at the mean potential of each switch's ends and does not follow the plate voltages through the phase.
