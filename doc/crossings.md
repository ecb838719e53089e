# Crossings outside CI

The corners of CI tie each device corner to one end of every other range. At ss the channel runs on
VDD 3.0 V and VDDL 1.6 V at -40 C with high resistors and capacitors, and at ff on 3.6 V and 1.95 V at
85 C with low ones. The specification's ranges also allow the four crossings below. Each was run once
on the shortest testbench of each block in `benches/blocks/`, outside CI.

| Crossing | Devices | VDD, VDDL | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| Device, fast | ff | 3.0 V, 1.6 V | 85 C | nominal |
| Device, slow | ss | 3.6 V, 1.95 V | -40 C | nominal |
| Passive, slow | ss | 3.0 V, 1.6 V | -40 C | low |
| Passive, fast | ff | 3.6 V, 1.95 V | 85 C | high |

VDDL always sits at the same end of its range as VDD. Every testbench that holds the power stage
(`fire`, `fire_capacity`, `power_stage_fire` and `ratio_change`) simulates the extracted layout
(capacitance only), and every other block is its schematic.

## Running a crossing

`make block` runs one testbench in plain ngspice. `PASSIVES` sets the resistor and capacitor corner. With
`nominal`, the default, the wrapper loads the kit's own section for the device corner, whose passives are
nominal. With `high` or `low` it composes that section from the kit's parameter and rescap files, as
sign-off does for its corners.

```
make block BENCH=comparator CORNER=ff VDD=3.0 VDDL=1.6 TEMP=85
make block BENCH=comparator CORNER=ss VDD=3.6 VDDL=1.95 TEMP=-40
make block BENCH=comparator CORNER=ss VDD=3.0 VDDL=1.6 TEMP=-40 PASSIVES=low
make block BENCH=comparator CORNER=ff VDD=3.6 VDDL=1.95 TEMP=85 PASSIVES=high
```

The run folder is `build/block/BENCH-CORNER` whatever the supply and passives, so copy its `run.log`
before you run the same testbench at the same device corner again. The columns marked as CI corners
below were run the same way with the passives that sign-off pairs with the devices (`PASSIVES=high` at
ss, `PASSIVES=low` at ff), so that each crossing can be compared with the corner it departs from.

Note that sign-off runs ngspice with `ngbehavior=hsa`, and `make block` does not. `fire_capacity` at ss
with low R and C gave the same charges both ways (within 0.1%), but `ratio_change` at ss does not (see
below). Its hsa figures were taken by running the wrapped deck (`run.sp`) again with `ngspice -b run.sp` in a
folder whose `.spiceinit` holds `set ngbehavior=hsa`. The other testbenches were run plain only.

## Device crossings

The device crossings were run as `make block BENCH=name CORNER=ff VDD=3.0 VDDL=1.6 TEMP=85` and
`make block BENCH=name CORNER=ss VDD=3.6 VDDL=1.95 TEMP=-40`. Every block meets its targets at both,
apart from the open points of `fire`.

| Testbench | ff, 3.0 V, 85 C | ss, 3.6 V, -40 C | Target |
|---|---|---|---|
| `level_shifter` | rise 0.52 ns, fall 3.7 ns, OUT 0 V with VDDL absent | rise 0.39 ns, fall 4.1 ns, OUT 0 V with VDDL absent | OUT low with VDDL absent |
| `nocg` | dead time 26.6 ns, nesting 4.6 and 6.6 ns, 0.15 pC an idle cycle | dead time 15.4 ns, nesting 2.4 and 4.0 ns, 0.16 pC | phase checks |
| `divider` | ratio error 354 ppm, string 2.85 Mohm, 100.1 % of a 3 mV step at the decision | 354 ppm, 2.85 Mohm, 99.6 % | at least 95 % at the decision |
| `comparator` | decision 108 ns (common mode 0.3 V) and 145 ns (1.2 V), band 3.16 to 3.29 mV, offset -0.06 mV, supply shift under 0.001 mV, 0.67 uA on VDD and 0.12 uA on VDDL | decision 65 ns and 82 ns, band 2.77 to 3.13 mV, offset -0.06 mV, supply shift under 0.001 mV, 0.64 uA and 0.14 uA | decision within 250 ns, band 2.1 to 3.9 mV |
| `comparator_offset` | -0.03 mV at 0.5 V and +0.03 mV at 1.1 V common mode | the same | 4 mV at 3 sigma over mismatch |
| `power_on_clamp` | both RET gates on together at most 0.100 V, release at 2.03 V (100 us ramp) and 2.37 V (1 us ramp), RET closes after release, 1.7 nA held | 0.111 V, release at 2.64 V and 2.94 V, RET closes, 3.3 nA held | at most 0.5 V, release below VDD |
| `fire_capacity` | 3/4 from +2.0 V moves 105.8 pC on its last fire, 1/4 from 0.8 V 21.7 pC | 3/4 from +2.0 V 304 pC (0.7 V of headroom, not a capacity point) | 100 pC for 3/4 at +2.0 V on 3.0 V |
| `fire` | largest fire 344 pC (3/4 from VDD) and 333 pC (1/4 from 0 V), the rest at most 216 pC, plates 0.263 V above VDD and 0.20 V below VSS at most | 416 pC (3/4), 401 pC (1/4), 351 pC (ratio 0), 337 pC (ratio 1), the rest at most 268 pC, plate of 3/4 0.333 V above VDD, 0.22 V below VSS | 300 pC where the analysis chooses the ratio, plates within 0.3 V of the rails |
| `power_stage_fire` | 1/2 from VDD/3 moves 179 pC | 239 pC | |

The decision time is for 1 mV at the taps, and the band is the BAND_UP and BAND_DN offset at both common
modes. A plain run holds no mismatch, so `comparator_offset` gives only the systematic offset, which is
within one step (0.03 mV) of its search. The offset row of the specification is a mismatch statistic at
tt and is checked by sign-off.

At the device crossings `fire` exceeds 300 pC only at the full VDD/4 headroom of 1/4 and 3/4, which the
analysis never chooses, and at ss with VDD 3.6 V also at the end ratios 0 and 1. The 3/4 plate at ss is
33 mV beyond the 0.3 V allowed above VDD. Both stand in `signoff/pending`. The clamp releases on a fast
ramp within 0.11 V of a 3.0 V supply at ss (see below), which is still a release below VDD.

### NOCG capture

The NOCG's capture flip-flop now runs its master and slave on local clocks with an RC guard between
the slave closing and the master opening at CLK_HV falling. The `nocg` testbench feeds a second NOCG
through a kit register and both level shifters and moves FIRE against CLK until the capture fails. The
guard must exceed the skew, the larger distance of a FIRE_HV edge from CLK_HV falling (the FIRE rise,
which leads). The margin is the smallest extra delay on FIRE, of either sign, that breaks the fired
period. Both crossings were run with `make block BENCH=nocg` and the settings of the crossing table,
with nominal passives.

| Figure | ff, 3.0 V, 85 C | ss, 3.6 V, -40 C | Target |
|---|---|---|---|
| Guard at CLK_HV falling | 10.4 ns | 11.7 ns | more than the skew |
| Skew of FIRE_HV to CLK_HV falling | 3.0 ns | 2.8 ns | |
| Capture margin | 246.3 ns | 246.3 ns | at least 10 ns |
| Setup and hold of FIRE_HV | 246.0 ns and 250.5 ns | 245.7 ns and 250.8 ns | at least 200 ns |
| Dead time, nesting | 26.6 ns, 4.6 and 6.6 ns | 15.4 ns, 2.4 and 4.0 ns | phase checks |
| Idle charge a cycle | 0.23 pC | 0.27 pC | |

The idle charge is higher than in the table above (0.15 pC and 0.16 pC), because the guard's resistor
and the latch clocks toggle in every cycle.

## Passive crossings

| Testbench | ss, low R and C | ss, CI corner | ff, high R and C | ff, CI corner | Result |
|---|---|---|---|---|---|
| `level_shifter` | rise 0.59 ns, fall 11.4 ns, OUT 0 V with VDDL absent | the same | rise 0.26 ns, fall 2.6 ns, OUT 0 V with VDDL absent | the same | met |
| `nocg` | dead time 18.5 ns, nesting 3.0 and 5.1 ns, 0.10 pC an idle cycle | 22.8 ns, 3.6 and 5.9 ns, 0.10 pC | 23.0 ns, 3.9 and 5.6 ns, 0.22 pC | 18.7 ns, 3.3 and 4.8 ns, 0.22 pC | met |
| `divider` | 354 ppm, 2.42 Mohm, 99.1 % of the step at the decision | 354 ppm, 3.27 Mohm, 100.0 % (sign-off) | 354 ppm, 3.27 Mohm, 100.5 % | 354 ppm, 2.42 Mohm, 99.7 % (sign-off) | met |
| `comparator` | decision 102 ns and 159 ns, band 1.82 to 2.05 mV, offset -0.06 mV, 0.53 uA and 0.11 uA | decision 102 ns and 159 ns, band 3.18 to 3.53 mV | decision 75 ns and 89 ns, band 4.42 to 4.55 mV, offset -0.06 mV, 0.80 uA and 0.15 uA | decision 75 ns and 89 ns, band 2.54 to 2.67 mV | band missed |
| `power_on_clamp` | 0.113 V, release at 2.64 V and 2.89 V, RET closes, 2.9 nA | 0.110 V, 2.64 V and 2.95 V, 3.6 nA | 0.088 V, 2.04 V and 2.46 V, 1.8 nA | 0.094 V, 2.03 V and 2.39 V, 1.5 nA | met |
| `fire_capacity` | 3/4 from +2.0 V moves 96.0 pC on its last fire, 1/4 from 0.8 V 19.5 pC | 117 pC and 24.2 pC | 3/4 from +2.0 V 336 pC (353 pC on the first fire) | 273 pC (286 pC) | 3/4 capacity missed |
| `fire` | largest 309 pC (3/4 from VDD) and 298 pC (1/4 from 0 V), the rest at most 252 pC, plates 0.296 V above VDD and 0.18 V below VSS | 385 pC and 372 pC, 0.296 V and 0.18 V | 461 pC (3/4) and 446 pC (1/4), then 295 pC (1/3), 291 pC (2/3), 265 pC (ratio 1), 258 pC (1/2), 256 pC (ratio 0), plates 0.309 V above VDD and 0.25 V below VSS | 370 pC and 358 pC, the rest at most 272 pC, 0.313 V and 0.25 V | open points only |
| `power_stage_fire` | 1/2 from VDD/3 moves 169 pC | 193 pC | 254 pC | 213 pC | met |
| `ratio_change` | plate margin 129 mV (hsa), fails its own check in a plain run | 138 mV (sign-off) | 111 mV (hsa), 115 mV in a plain run | 127 mV (sign-off) | met |
| `sense_loop` | 44 wrong decisions, band search fails at 1.2 V | 50 wrong decisions, band search fails at 1.2 V | 4 wrong decisions, band search fails at both common modes | 10 wrong decisions | fails at the CI corners too |

The passive crossings were run as
`make block BENCH=name CORNER=ss VDD=3.0 VDDL=1.6 TEMP=-40 PASSIVES=low` and
`make block BENCH=name CORNER=ff VDD=3.6 VDDL=1.95 TEMP=85 PASSIVES=high`, and the CI corners with
`PASSIVES=high` at ss and `PASSIVES=low` at ff. The sign-off figures of `ratio_change` are those of the
README's results table. The level shifter and the gate drivers contain no kit resistor or capacitor, so
their figures do not move with the passives.

### Sense divider

The divider testbench steps OUT and then REF by 3 mV near 2 V, up and down, each step ending at a rising
comparator clock, with the comparator on both taps. Each tap is read against a held copy of the same
divider and comparator, and against the same clock phase a cycle before the step. The figure is the
least share of the step's DC value that a tap shows 159 ns after the step ends, the slowest decision of
the comparator testbench at ss. The table gives the range over the four steps.

| Run | String | As the edge ends | 100 ns | 250 ns | At the decision |
|---|---|---|---|---|---|
| tt, sign-off | 2.85 Mohm | 103.6 % | 100.3 to 100.7 % | 99.5 to 99.8 % | 99.9 to 100.2 % |
| ss, sign-off (high R and C) | 3.27 Mohm | 103.8 % | 101.3 to 102.2 % | 99.5 to 100.1 % | 100.0 to 100.6 % |
| ff, sign-off (low R and C) | 2.42 Mohm | 103.5 % | 100.1 to 100.4 % | 99.5 to 99.7 % | 99.7 to 99.9 % |
| Device, fast | 2.85 Mohm | 103.6 % | 101.0 to 101.2 % | 99.7 to 99.9 % | 100.1 to 100.3 % |
| Device, slow | 2.85 Mohm | 103.7 % | 100.0 to 100.6 % | 99.2 to 99.7 % | 99.6 to 100.1 % |
| Passive, slow | 2.42 Mohm | 103.4 % | 100.4 to 101.6 % | 98.9 to 99.6 % | 99.1 to 99.8 % |
| Passive, fast | 3.27 Mohm | 103.8 % | 101.0 to 101.2 % | 100.0 to 100.2 % | 100.5 to 100.7 % |

The sign-off rows come from `signoff sim signoff/himquadcycler.toml divider --corner tt` (and `ss`,
`ff`), the crossings from `make block BENCH=divider` with the settings above. The tap starts 3.5 to
3.8 % high at every corner, because the capacitors set the share at the edge and move together over the
corners, and it comes down as the upper leg's resistor body charges. That takes longer with high
resistors, which leaves the tap up to 0.7 % high at the decision. The ratio error reads 354 ppm at
every corner. It is taken at 2.0 V from the operating point, where the earlier testbench read 372 ppm
at 2.1 V after a settling run.

### Comparator band

The band misses its 3 mV aim at both passive crossings, while it stays within 30% at the CI corners. At
ss with low R and C it is 1.82 to 2.05 mV, up to 0.28 mV below the 2.1 mV allowed (39% under the aim,
BAND_DN at 1.2 V). At ff with high R and C it is 4.42 to 4.55 mV, up to 0.65 mV above the 3.9 mV allowed
(52% over). The band comes from XCBP and XCBN, 1 x 1.5 um MIM capacitors of about 3.8 fF, and the kit
moves such a small capacitor by -23% and +27% between its low and high corners, because the edge term
(0.055 um against 0.245 um added to each side) weighs as much as the area term. The DI node's own
capacitance that the band works against is MOS capacitance, which follows the devices and not the
passives, so the band follows the MIM corner almost one for one. The band spreads 2.5 to 1 over the four
corners, more than the 1.86 to 1 that plus and minus 30% allow, so no size of XCBP and XCBN alone can
meet it.

The proposed fix is to make the band a ratio of like capacitors. Either the band capacitors become MOS
gate capacitors, or each DI node gets a fixed MIM capacitor of the same unit shape that dominates its MOS
capacitance, with the band capacitor scaled to keep 3 mV. Both change the integrator's speed and kick,
so the comparator testbench must then be run again at all four passive pairings and both device
crossings.

### Capacity of 3/4 at +2.0 V

At ss with low R and C the last of four 3/4 fires from +2.0 V on 3.0 V moves 96.0 pC, 4.0 pC (4%) short of
the 100 pC that twice the 50 uA load needed at 1 MHz of fires under the first capacity rule, and above
the 68 pC of the present margin of 1.36. It carries the load itself. The CI
corner gives 117 pC. The flying capacitors are 50 x 50 um MIM units, which the low corner lowers by 11%,
and the charge of a series fire follows them. The 1/4 fire from 0.8 V (the -2.2 V compliance point) drops
to 19.5 pC, 0.5 pC below the 20 pC that the 20 uA load itself needs, where the CI corner gives 24.2 pC.
Twice the load (40 pC) was missed at every corner, and 1.36 times it (27 pC) is met at the CI corners.

The proposed fix is a larger C3, which only 1/4 and 3/4 use. From 60 pF to 70 pF raises Ceff from 79 pF
to 85 pF (7%), which would bring 3/4 to about 103 pC and 1/4 at 0.8 V to about 21 pC, for 5,000 um2 of
MIM. It also raises every 1/4 and 3/4 fire at ff by about 7%, which makes the next item worse.

### Capacity rule at the ff 3.0 V, 85 C crossing

With the capacity margin of 1.36 the analysis chooses 3/4 for +2.0 V at +50 uA at ff with VDD 3.0 V and
85 C, where the rule of twice the load chose ratio 1, and keeps 1/2 for +2.0 V at -50 uA. Both were run
once with `make tran CORNER=ff VDD=3.0 TEMP=85 VOUT=2.0 IOUT=50u` (and `IOUT=-50u`), co-simulated
controller, extracted power stage, compensated taps, the NOCG before its capture rework and a 0.5 mV start:

| Point | Ratio | Efficiency | Ripple | Error | Periods |
|---|---|---|---|---|---|
| +2.0 V, +50 uA | 3/4 | 72.5 % | 1.95 mV | -0.10 mV | 2 |
| +2.0 V, -50 uA | 1/2 | 67.6 % | 2.55 mV | -0.75 mV | 2 |

The first run of the +50 uA point held no whole period in its window (4.0 to 10.5 us). The precondition
fire of 3/4 runs phase 1 alone, so the first whole fire after it delivers only its phase 2, and the
fires that follow came in one burst. The table's figures come from the same deck run to 16 us and read
from 4 to 16 us. The co-simulated controller leaves out its own VDDL power (about 2.3 uW at tt, about
1.5 points of efficiency here). Ratio 1 had printed 62.7 % at this crossing.

### Charge a fire at ff with high R and C

In `fire` only the full VDD/4 headroom of 1/4 and 3/4, which the analysis never chooses, exceeds 300 pC,
and 1/3 and 2/3 come within 5 and 9 pC of the limit. The analysis does choose 1/4 in UP on 3.6 V at ff
from +0.1 V upwards (`python3 -m analysis gear --vout 0.1 --iout 50u --vdd 3.6 --corner ff` estimates
298 pC a fire there). Two copies of the `fire_capacity` deck with its 1/4 point moved to +0.2 V and to
+0.1 V, run on the wrapped decks of the runs above, give these largest fires.

| 1/4 in UP on 3.6 V at ff | low R and C (CI corner) | high R and C |
|---|---|---|
| from +0.2 V | 278 pC | 347 pC |
| from +0.1 V | 318 pC | 396 pC |

These copies are not testbenches of the project. At the crossing the chosen 1/4 exceeds 300 pC by up to
96 pC (32%), and at the CI corner by 18 pC at +0.1 V, where the analysis's estimate runs 6% under the
extracted stage. Into the 100 nF output capacitor 396 pC is a 4.0 mV step, and the ripple row at the
largest headroom (read at +0.2 V) gave 4.8 mV at the ff CI corner, so the ripple at ff with high R and C
must be checked on the whole channel, at +0.1 V as well. The remedy listed for the open VDD/4 points (a
shorter phase or weaker end-ratio switches) applies here too, or the analysis must apply its 300 pC rule
with the high capacitor corner and the extracted stage at ff.

The 3/4 plate from VDD rises 0.309 V above VDD at ff with high R and C and 0.313 V at the ff CI corner.
This is the open VDD/4 point, not an effect of the crossing.

### Ratio change at ss

In a plain run at ss and 3.0 V, `ratio_change` used to stop with "moved no charge through OUT" in its
run of 1/4 and 1/3, with nominal and with high R and C. PH2 never rose in that run: FIRE_HV changed
within an inverter delay of CLK_HV falling, while the NOCG's capture flip-flop had its master and its
slave both open, and whether the falling FIRE passed depended on the simulator's settings. The capture
flip-flop now runs on non-overlapping local clocks (see NOCG capture above), and `make block
BENCH=ratio_change` passes at ss, tt and ff in plain ngspice with 129.2, 102.9 and 84.0 mV of plate margin
(extracted power stage), and in `signoff sim ... ratio_change --corner ss` with 143.0 mV (schematic power
stage). The passive crossings of this deck were not rerun with the new NOCG.

### Sense loop

`sense_loop` was reworked to read DEC 200 ns after the clock edge, to move the tap difference on the
falling clock edge and to search the band from 6 mV. It still fails: 2 wrong decisions at tt, 34 at ss
and 14 in the 1 ns run at ff (see the design notes and `signoff/pending`). Its crossings were not rerun.
One run costs about 25 CPU-minutes.

## Not run

`controller` and `idle_power` were left out, because they are being reworked. `comparator_offset` was not
run at the passive crossings, because its strings are ideal resistors and its band controls stay low, so
the passive corner only moves its idle band capacitors. The crossings were run without mismatch.
