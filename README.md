# HimQuadCycler

HimQuadCycler is a four-quadrant switched-capacitor cell-cycling channel in SKY130. It charges or
discharges a micro-battery or electrochemical cell at up to 50 uA either way, from a 3.0 to 3.6 V supply,
and returns the energy that the cell delivers to VDD. A gearbox converter with three flying capacitors
gives seven ratios (0, 1/4, 1/3, 1/2, 2/3, 3/4 and 1 of VDD). The cell's return terminal RET is switched
to VSS for positive cell voltages and to VDD for negative ones, so the same ratios reach all four
quadrants from a single rail. A clocked comparator compares OUT/3 with REF/3, where REF is the host's
reference referred to RET, and a small controller in 1.8 V standard cells decides once per 2 MHz cycle
whether to fire a charge-transfer cycle and at which ratio.

```
           VDD ─┬───────────────────────────────┐
                │                               │
 CLK ──┬─[LS]─[NOCG]── PH1,PH2 ─┐        ┌──────┴──────┐ OUT ──R_AE── EMF ──R_WE──┐
       │                        ├─[DRV]──┤ power_stage ├────┬─────────────────────┐ │
       │   E1,E2 x14,FIRE ─[LS]─┘  x16   │ C1 C2 C3    │    = 100 nF + 20 mohm   │ │
       │                                 │ S1..S14     │ RET┴─────────────────────┴─┘
       │                                 │ RET switch  ├──── RET
       │                                 └─────────────┘
       │  ┌────────────┐ DEC  ┌────────────────┐ OUT/3 ┌───────────────┐
       └──┤ controller ├──────┤ comparator     ├───────┤ sense_divider ├── OUT, REF
 RST_N ───┤ (sky130 hd)│      │ (double tail)  ├───────┤ 2 x 1/3       │
 POL   ───┤ 1.8 V      │      └────────────────┘ REF/3 └───────────────┘
          └────────────┘
```

## Results

The figures below come from `bash .ci/run` on a clean clone of commit 6851782 on 2026-12-24 (its
`signoff run signoff/himquadcycler.toml`, six jobs on 8 cores), unless a row names another run.
Every channel bench simulates the drawn power stage as extracted by Magic (capacitance only) and every other
analog block as its schematic. q1, q2, noload and power_up run the controller as kit transistor cells, the
others co-simulate its gate-level netlist. Rows that are not met stand in `signoff/pending` with their
reasons, which CI prints.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Quadrant I efficiency, +2.0 V, +50 uA (control included) | at least 55 % | 70.4 % | 76.7 % | 65.4 % | met (stretch 70 % missed at ff) |
| Quadrant II efficiency, +2.0 V, -50 uA (control included) | at least 35 % | 60.8 % | 63.5 % | 43.1 % | met |
| Tracking error, +1.5 V and -1.5 V, 20 uA | at most 30 mV | 0.32 mV | 0.73 mV | 0.70 mV | met |
| Tracking error with mismatch, 10 samples at tt | at most 30 mV | 8.38 mV (worst of 10 samples, sample 7) | | | met |
| Skipped cycles of each mismatch sample, fewer of its two points (own row) | at least 5 % | 25.0 % (fewest, sample 1) | | | met |
| Compliance error, +2.2 V and -2.2 V, 20 uA, VDD 3.0 V | at most 30 mV | 0.76 mV | 0.85 mV | 1.19 mV | met |
| Skipped free cycles at compliance | at least 5 % | 90.0 % | 89.3 % | 83.3 % | met |
| Ripple, +2.0 V, +50 uA | at most 5 mV | 1.31 mV | 1.16 mV | 1.94 mV | met |
| Ripple, +2.0 V, -50 uA | at most 5 mV | 1.26 mV | 1.78 mV | 0.97 mV | met |
| Ripple, -2.0 V, -50 uA | at most 5 mV | 1.06 mV | 1.02 mV | 2.56 mV | met |
| Ripple at the largest headroom of 1/2 and 1/4, 50 uA | at most 5 mV | 2.84 mV | 2.81 mV | 3.34 mV | met |
| Ripple at 50 uA on ratio 0 and 1 at their headroom and near 1 V in quadrants II and IV (own row) | at most 5 mV | 2.89 mV | 2.68 mV | 3.96 mV | met |
| Added deviation, 100 mV at 100 kHz on VDD | at most 4 mV | 0.23 mV | 0.72 mV | 0.54 mV | met |
| No-load control power | at most 30 uW | 11.9 uW | | | met |
| Error, -2.0 V, -50 uA (quadrant III) | at most 30 mV | 0.21 mV | 0.30 mV | 0.16 mV | met |
| Quadrants regulating within 30 mV while skipping | 4 | 4 | | | met |
| Comparator offset, mean -/+ 3 sigma at the taps, 25 seeds (own row) | within 4 mV | -3.83 / +3.38 mV | | | met |
| Tap step within the comparator's integration (own row) | at least 95 % | 99.87 % | 99.97 % | 99.73 % | met |
| NOCG capture margin, FIRE_HV setup and hold (own rows) | at least 10, 200 and 200 ns | 246, 246, 251 ns | 237, 238, 251 ns | 248, 248, 250 ns | met |
| Plate margin over every adjacent ratio change (own row) | at least 0 mV | 115 mV | 140 mV | 126 mV | met |
| Peak VDD current during power-up, four points (own row) | at most 10 mA | 0.58 mA | | | met |
| Both RET gates on during power-up, four points (own row) | at most 0.5 V | 0.001 V | | | met |
| Both RET gates on, power-on clamp block bench (own row) | at most 0.5 V | 0.106 V | 0.110 V | 0.094 V | met |
| Right-way fires after power-up, four points (own row) | at least 1 | 1 | | | met |
| Plate margin during power-up (own row) | at least 0 mV | -302 mV | | | pending |
| RET moved after a POL change, then OUT through zero (own row) | 1 | 1 | | | met |
| Settled from a host ratio two codes off or a start 12 mV on the wrong side (own row) | within 36 us | 29.0 us | 20.4 us | 25.8 us | met |
| Largest error of the start 12 mV on the wrong side (own row) | at most 15 mV | 12.5 mV | 12.4 mV | 12.6 mV | met |
| Plate margin while settling (own row) | at least 0 mV | -66.6 mV | -37.7 mV | -77.1 mV | pending |
| Failed checks of the controller testbench and unknown outputs after reset (CI run of commit 844d3c1) | 0 | 0 | | | met |
| Worst setup and hold slack of the routed controller, slow and fast Liberty, 5 % derate (CI run of commit 844d3c1) | at least 0 ns | 43.52 and 0.10 ns | | | met |
| Routing, antenna and DRC violations of the routed controller (same run) | 0 | 0 | | | met |

Every channel bench also met its own rows at every corner it ran: right-way fires in the window, no
wrong-way, back-to-back or off-ratio fire, no direction flip, and plates at least 105 mV inside -0.3 V to
VDD + 0.3 V. The real-number model and its agreement with the transistors, and the circuit fault that
must move one of its figures, are not built yet. The controller's logic bench closes its loop through its testbench's own real-valued
plant of the cell voltage, not through that model.

Every channel window holds at least two whole fire periods in steady state: the runs start with the
flying capacitors at their steady charges and OUT near its threshold (see Channel testbenches), and a
point whose window holds fewer fails with that message instead of figures. Each run stops as soon as its
window holds two whole periods. The mismatch samples each
start from their own tap shares and their own comparator threshold, found in the same sample, so their
tracking error is read on a channel that regulates, which the skipped-cycles row shows.

The plate rows that stay open are outside normal operation. A charged cell on a chip whose VDD is not up
holds OUT 0.55 V above VDD through the switches' junctions, and the plates follow. Connect the cell after
VDD is up, or keep its current small through series resistance. A host ratio two codes strong (1/4 at
+2.0 V in DOWN) lifts a plate 0.35 V above VDD on every fire, so give GEAR from the analysis.

### No-load power by block

The idle-power block bench (`benches/blocks/idle_power.sp`) clocks every block at 2 MHz with no fire, each
loaded by its next stage, and reads each block's supply. The table comes from `make block
BENCH=idle_power` at tt, ss and ff on 2026-12-23, on the block schematics with the resized comparator and
the power-on clamp, and nominal passives at every corner.

| Block | tt | ss | ff |
|---|---|---|---|
| Comparator, VDD and VDDL | 2.49 uW | 1.83 uW | 3.32 uW |
| OUT sense string | 1.41 uW | 1.41 uW | 1.41 uW |
| REF sense string | 1.40 uW | 1.40 uW | 1.40 uW |
| NOCG, clocked | 0.59 uW | 0.46 uW | 0.76 uW |
| Level shifters of CLK and CMP_CLK | 2.25 uW | 2.45 uW | 2.82 uW |
| The other 31 level shifters | 0.04 uW | 0.00 uW | 0.22 uW |
| Controller, kit cells at 1.8 V | 2.80 uW | 2.01 uW | 4.07 uW |
| Gate drivers, power-on clamp and power-stage leakage | 0.00 uW | 0.00 uW | 0.04 uW |
| Sum | 11.0 uW | 9.6 uW | 14.0 uW |

The channel's no-load figure (11.9 uW at tt in the CI runs of commits 58863e0 and 6851782) is the idle power of the whole channel,
less the power that the cell takes, plus the energy of one whole fire times the fire rate that the OUT
string's load needs. The OUT string is thus paid through fires, at the fire's efficiency, rather than
directly.

The drawn power stage passes `signoff run signoff/power_stage.toml` (SIGNOFF PASS, see
[the layout page](doc/layout.md)).

## Using it

You need the sky130A kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library
(`ivlng`), Yosys (with `read_slang`), Icarus Verilog, Magic, Netgen, KLayout's Python module under
`$PYTHON_EXE`, the OpenROAD flow scripts under `$FLOW_HOME` for the controller's place and route, Python 3 with NumPy, SciPy and pytest, and `signoff`, the project's sign-off command (see
below). `.ci/run` installs the Python packages and checks the rest.

| Command | What it does |
|---|---|
| `make tran` | Runs the whole channel on transistors at one point and prints efficiency, ripple and tracking error. The defaults are quadrant III at -2.0 V and -50 uA, typical corner. Set `CORNER VDD TEMP VOUT IOUT`, for example `make tran CORNER=ss VDD=3.0 TEMP=-40 VOUT=-2.2 IOUT=20u`. The start ratio comes from the charge-flow analysis for that point. |
| `make psr RIPPLE=100m FREQ=100k` | Prints the added output deviation for that ripple on VDD, at +1.5 V and -1.5 V. |
| `make layout` | Draws the power stage with `layout/power_stage.py`, then runs DRC, LVS, extraction and the extracted bench through `signoff run signoff/power_stage.toml`. |
| `make test` | Builds everything from source, runs the project's own tests, and runs `signoff run` whole on every configuration in `signoff/`, whose logic bench runs the controller testbench and the reset test. |
| `make controller-test` | Runs the logic bench alone (`scripts/logic_bench.py`): the controller testbench on the RTL and on the netlist, and the reset test. |
| `make synth`, `make cosim` | Synthesise `rtl/controller.sv` into kit cells, and compile that netlist into the Icarus image that the co-simulated benches load. |
| `make gears` | Writes the start ratio of every bench point (`benches/points.csv`) from the analysis. |
| `make block BENCH=name` | Runs one block testbench of `benches/blocks/` at one corner. Set `CORNER VDD VDDL TEMP` and `PASSIVES` (`nominal`, `high` or `low` resistors and capacitors), for example `make block BENCH=comparator CORNER=ss VDD=3.0 VDDL=1.6 TEMP=-40 PASSIVES=low`. |
| `make flow` | Places and routes the controller with the stock OpenROAD flow (`flow/controller/`, sky130hd, outputs in `build/flow/`), times it at the slow and fast Liberty corners with a 5 % derate, runs its DRC, and prints the worst setup and hold slack and the count of routing, antenna and DRC violations. It takes about 2.5 CPU-minutes. |
| `make long-run` | Runs +2.0 V at +50 uA and -2.0 V at -50 uA at ff for 200 us each with the co-simulated controller, and writes every RATIO and DIR change and the fires, wrong-way fires, flips, ripple and error of each 20 us slice to `build/long_run/`. |

`make effmap` is not built yet (see `signoff/pending`).

`signoff` is a tool that this project needs. It judges the benches against the specification's rows at
every corner and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI prints.

## Operation

The host gives the start ratio on GEAR[2:0], from the charge-flow analysis in `analysis/` (see
[the analysis page](doc/analysis.md)). The controller loads it when it leaves reset and when it accepts a
POL change. GEAR carries no direction, so the controller first takes one comparator sample with both
band offsets switched in, where they cancel, and sets DIR from it without a gear step. Ratio 1 can only
raise OUT and ratio 0 can only lower it, so with those two the direction is taken from the ratio (UP and
DOWN) and the sample is not used. From then on it
fires when a regulation sample shows OUT on the firing side, at most every other cycle.

The gear stays at this home ratio while it carries the load. After fifteen judged fires in a row that
leave OUT on the firing side, the gear steps to the end ratio of that side (1 in UP, 0 in DOWN), which
stacks no capacitor. After a 32-cycle window with fewer than seven fires, it probes the home ratio again,
and a failed probe blocks the next for eight windows. The first whole fire at a new ratio is not judged,
because it starts from the old ratio's charge. A direction flip, from a band sample that shows OUT past
the 9 mV band on the other side, moves the home ratio one step the other way. The search never visits a
ratio other than the home and end ratios, so it never fires a series stack that the analysis did not
choose and never probes a ratio on the wrong side of OUT.

The first fire after every change to a series ratio (1/4, 1/3, 2/3, 3/4), and after a start, runs only
the ratio's parallel phase, which sets every capacitor from a rail and OUT. The series phase that
follows then starts from charges that keep every plate inside the rails.

The RET switches are decoded from one 'closed' register and the polarity register, so both can never be
on. The power-on clamp holds both RET drivers off until VDD passes about 2.3 V, and it also holds the
controller in reset until then. If VDD comes up before VDDL, the clamp has released by the time the
registers are powered, so RST_N must then stay low until VDDL is valid.

To take the cell through zero, you move POL and GEAR while the channel still tracks a reference within
0.1 V of zero, and you take Vref through zero only after RET has moved. Give GEAR for the move that
follows (3/4 for a move down with RET at VDD). While the change is pending, the controller alternates its
two band samples and accepts the change when one shows OUT below REF plus the band and the next shows it
above REF less the band. It then opens RET for a cycle, closes the other switch, loads GEAR and seeks
again. Near 0 V the old polarity has almost no drive (a ratio-0 fire moves OUT by about a thousandth of its
voltage), so a change made while OUT lags a fast ramp of Vref is held until OUT is back inside the band.

| Pin | Domain | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | power stage, drivers, NOCG, comparator input stage |
| VDDL | 1.6 to 1.95 V | controller, level-shifter inputs, comparator latch |
| CLK, RST_N, POL | VDDL | 2 MHz clock, reset (all switches open), polarity (1 = RET to VDD) |
| GEAR[2:0] | VDDL | start ratio, 0 to 6 for 0, 1/4, 1/3, 1/2, 2/3, 3/4, 1 |
| OUT, RET | 0 to VDD | cell terminals, 100 nF with 20 mohm ESR between them |
| REF | 0 to VDD | RET + Vref from the host |
| RATIO[2:0], DIR | VDDL | status |

## Channel testbenches

Each channel testbench in `benches/` drives the whole channel, with every analog block as transistors and
the drawn power stage as extracted by Magic (capacitance only). q1, q2 and noload, whose rows count
control power, run the controller as the kit's transistor cells. Every other bench co-simulates the
controller's gate-level netlist in Icarus through ngspice's d_cosim, behind kit cells drawn as
transistors at its pins (a clock buffer and a buffer on DEC at its inputs, a VDDL buffer on every
output), so the analog blocks see real edges and loads. Co-simulation leaves out the controller's own
VDDL power, about 2.3 uW at tt. `cells/himquadcycler.spice` holds the analog wiring once
(`himquadcycler_core`), with one top for each controller view.

The cell is an EMF behind R_AE (100 ohm) and R_WE (500 ohm), set so that the cell draws the chosen
current at the target voltage. A 100 nF capacitor with 20 mohm ESR sits across OUT and RET. Supplies,
clock and reset come through board and package impedance with 2 ns edges, and start at their values.
GEAR is set to the analysis's ratio for the point and corner (`build/analysis/gears.inc`).

Every channel run except power-up starts in steady state. Each flying-capacitor plate starts at the
potential that a settled whole fire of that ratio leaves (`build/analysis/starts.inc`, written by
`python3 -m analysis.steady`), and every node of both sense strings at its DC share. From there the
comparator's kick moves the taps' common mode by about 3.4 mV over the first 20 us
(`benches/blocks/tap_kick.sp`). The tracking bench's mismatch samples start both taps 3.2 to 3.6 mV
below their share instead, the level at which the kick holds them, which leaves 0.06 to 0.30 mV of
drift over 40 us; the other runs do not yet, and their windows were sized with the drift. The controller
keeps its own start: reset is released at 0.1 us, RET closes at 1.25 us (1.75 us on VDD), the seek
samples at 2.0 us (2.5 us), and the first regulation sample follows a cycle later, or two cycles later
for a series ratio, whose first fire is its precondition. OUT starts 3 mV past the REF pin on the side
that the load pushes it, so the seek reads the direction clearly, and the cell's EMF then drives OUT
back to 0.3 mV from REF in the 0.5 us after the seek. The EMF steps to its loaded value at the first
whole fire's sample, so the load does not drift OUT while the controller starts, and the window opens
there. In a mismatch sample, which puts the comparator's threshold up to about 12 mV from REF at the
output, the tracking bench first reads each point's tap shares from an operating point of the same deck
(`benches/shares.ctl`, about 33 CPU-seconds) and then runs a short search (`benches/search.inc`, about
60 CPU-seconds), both on the same netlist, so the kit draws the same mismatch as in the point's run. The
search holds the controller in reset, clocks the comparator from the bench, and steps OUT with a bench
current by halving steps from 12 mV towards each decision's side, which leaves OUT within 0.19 mV of
the level where the decision changes. The point's run then starts its taps at the sample's own shares
and places its seek start, its pull and the cell's EMF about that level instead of about REF
(`threshold_shift`). A share more than 1 % from one third, or a search that ends at its 23.8 mV reach,
fails the point.
`scripts/run_points.py` opens each point's window at the first regulation sample and ends the run as
soon as the window holds two whole fire periods (`benches/fires.ctl`): ngspice breaks at every rising PH1,
counts each fire at a middle ratio and each fire four or more cycles after the one before at ratios 0 and 1
as the start of a period, and once three have come, with a gap of three cycles or more between two of
them, runs on 0.75 us for the last fire to finish (and to one period of the supply tone on the psr points).
These rules never count more periods than the figures do. A run that never gets there stops at three and a
half periods that the analysis predicts at the corner (`python3 -m analysis period`), or at least 8 us, after
the first fire, the length to which `make tran` and `make psr` always run. The taps of these runs start at the
level at which the comparator's kick holds them, so the threshold moves by less than 0.3 mV over a run.
A point whose window holds fewer than
two whole fire periods (or burst periods at ratios 0 and 1) fails and says so, and `make tran` prints that message
instead of figures. noload keeps one fixed window from 4 to 10 us, which holds its whole fires and
the idle stretch after it. The bench runs each point in its own ngspice process, because an Icarus image
cannot be restarted inside one process, and prints the bench's CPU-seconds as `cpu_s`.

Three benches leave steady state on purpose. `power_up` ramps VDD and VDDL from zero in both orders
with RST_N low, and with VDDL first and RST_N high from every register at 0 and at 1 (preset by `.ic`
lines that `make synth` writes to `build/synth/register_presets.inc`), with a charged cell on OUT and the
controller as kit transistor cells. `pol_change` moves POL and GEAR while the channel tracks +0.05 V and
then takes the reference through zero. `settle` starts the host's GEAR two codes away from the analysis's,
weak in UP and strong in DOWN, and a third point on ratio 1 with OUT 12 mV on the side away from the load
(about the comparator's 3 sigma offset at the output), at every corner, and times the return to within 30 mV. The power-on clamp that holds both RET drivers off until VDD passes about 2.3 V has its own block
bench (`benches/blocks/power_on_clamp.sp`).

| Figure | Definition |
|---|---|
| `error_mv` | mean of V(OUT) - V(REF) over the window, with REF taken at the pin (RET + Vref) |
| `ripple_mv` | peak-to-peak of V(OUT) - V(RET) over the window |
| `efficiency_pct` | P_cell / P_in when the cell takes energy, -P_in / P_cell when it gives energy. P_in counts everything drawn from VDD, VDDL and REF. The output capacitor's energy change is counted with the cell. |
| `skipped_pct` | samples that did not fire, as a share of the samples that were free to fire (no fire in flight and not a direction sample) |
| `periods` | whole fire periods in the window, fewest over the bench's points: fires in the window less one at a middle ratio, burst starts less one at ratios 0 and 1 (a burst is a run of fires with no skipped sample between them), and none in a window without a skipped sample |
| `fires` | right-way fires in the window (a fire is a cycle with the NOCG's PH1, so a precondition fire, whose enables are masked in one phase, is counted) |
| `wrong_way_fires`, `off_ratio_fires`, `back_to_back_fires`, `direction_flips` | fires whose ratio pulls OUT away from the target, fires at a ratio other than the start ratio, fires in consecutive cycles, and direction changes, all in the window |
| `plate_margin_mv` | the smallest margin of any flying-capacitor plate to -0.3 V and to VDD + 0.3 V over the run from 0.4 us |
| `deviation_mv` | amplitude of the component of V(OUT) - V(RET) at the ripple frequency when 100 mV peak to peak at 100 kHz is added on VDD, from a least-squares fit of offset, slope, sine and cosine over the window; the worse of +1.5 V and -1.5 V |
| `power_uw` | steady-state no-load power: the power drawn from VDD, VDDL and REF after the last fire, plus the energy of that fire times the rate at which the divider load needs fires (its droop over the fire's step into 100 nF) |

## Controller sign-off and planted faults

The logic bench (`scripts/logic_bench.py`) runs the controller testbench (`tests/controller/tb_controller.sv`,
66 checks with a real-valued plant of the cell voltage) on the RTL and on the synthesised netlist, and a
reset test (`tests/controller/tb_reset.sv`) that counts every unknown output bit of the netlist while reset
is held and for 96 cycles after its release, over 17 reset sequences. It prints the failed checks plus the
unknown bits as `failures`. `make flow` places and routes the controller as described above, and sign-off
reads its slack and violations.

Each planted fault is a patch that sign-off applies to a copy of the project, and the named row must then
fail.

| Patch in `tests/faults/` | Slip | Row that fails |
|---|---|---|
| `layout_open_switch.patch` | the via2 cuts that join the bottom plate of C3 to its metal-2 track left out of the drawing | LVS of the power stage |
| `logic_stale_sample.patch` | the stale-sample rule left out of the controller, so a sample taken while a fire is in flight can fire again | logic_bench |
| `divider_upper_caps_to_vss.patch` | the compensation capacitors above the OUT tap wired to VSS instead of OUT | divider_settling |

## Simulation budget

A channel microsecond costs about 50 to 65 CPU-seconds with the controller as kit transistor cells and 13 to 20
with it co-simulated, with six runs in parallel, and the cost of the same deck moves by up to half with
what runs beside it. `scripts/cpu_budget.py` prints the CPU time of every channel run at the end of
`make signoff`. In the clean-clone CI run of commit 6851782 on 2026-12-24 (six jobs on 8 cores, with
nothing else running but two short Icarus and OpenROAD jobs of one core each), the 38 channel bench runs
took 419.8 CPU-minutes in 84 ngspice runs, the channel's sign-off took 95 minutes, and the whole
`.ci/run` 96 minutes. By bench, in CPU-minutes, with the simulated microseconds of the runs that stop on
their fire count:

| Bench | ngspice runs a corner | tt | ss | ff | Simulated us (tt, ss, ff) |
|---|---|---|---|---|---|
| q1 (kit-cell controller) | 1 | 12.1 | 9.6 | 10.3 | 11.3, 9.3, 10.8 |
| q2 (kit-cell controller) | 1 | 9.8 | 10.8 | 8.1 | 10.3, 11.3, 8.8 |
| noload (kit-cell controller, tt) | 1 | 8.6 | | | 10 (fixed) |
| tran | 1 | 2.6 | 3.7 | 3.9 | 9.3, 11.3, 12.8 |
| tracking, nominal | 2 | 6.3 | 14.0 | 6.9 | 19.0, 51.0, 23.0 |
| tracking, 10 mismatch samples at tt | 2 runs, 2 operating points and 2 searches a sample | 69.3 | | | 187.5 |
| compliance (VDD 3.0 V) | 2 | 12.1 | 12.5 | 9.0 | 50.0, 50.0, 37.5 |
| psr | 2 | 8.1 | 13.1 | 7.2 | 27.5, 51.5, 27.5 |
| quadrants (tt) | 4 | 12.8 | | | 40.0 |
| ripple | 6 | 22.5 | 21.3 | 22.5 | 76.5, 73.5, 82.0 |
| power_up (kit-cell controller, tt) | 4 | 20.0 | | | four ramps |
| settle | 3 | 25.1 | 24.7 | 23.9 | 78 a corner (fixed) |
| pol_change (tt) | 1 | 9.3 | | | 25 (fixed) |

The runs that stop on their fire count simulated 891 us in all, against 1,391 us with the windows of three
and a half predicted periods and at least 8 us in the CI run of commit 58863e0, which took 444.1
CPU-minutes with settle at tt only. The same decks cost more CPU time per microsecond in this run (the
unchanged pol_change run took 9.3 CPU-minutes against 6.0), so the saving in CPU time, about 77 minutes
before settle's two new corners, is smaller than the 36 % in simulated time. The longest single ngspice run
is settle's UP point, 15.8 to 17.4 CPU-minutes for 44 us at the three corners, and q1 at tt (12.1) and q2
at ss (10.8) also run over 10. This is well over the budget of about 170 CPU-minutes for the channel and
power stage and about 200 for the whole sign-off (listed in `signoff/pending`). On a machine with 2 cores
the channel's sign-off would take about 420 / 2 = 210 minutes, past CI's limit of 120. `make signoff`
gives signoff one job for each 4 GB of memory, at most one a core, because a kit-cell channel run holds
about 2.8 GB and eight of them at once ran out of memory here. The clean-clone CI run of commit 844d3c1
on 2026-12-24, with nothing else on the machine and the same channel runs, took 383.0 CPU-minutes for them
(84 ngspice runs), with settle's UP point at 12.6 to 12.9 CPU-minutes and q1 at tt at 10.9 the only runs over
10, and 82 minutes for the whole `.ci/run`, the controller's flow, logic bench and the three planted faults
included. What remains is the cost of a co-simulated
time step itself (trtol changes nothing in a co-simulated run, see the design notes), the controller's
own start of about 3 us in every run, and two whole fire periods of 5 to 12 us at 20 uA.

## Changes from the 0.35 um original

The channel follows the gearbox converter of "A Four-Quadrant Switched Capacitor DC-DC Convertor for Use
in Lab-Grade Potentiostats" (M. Swiggers), which was designed for 1 mA in a 0.35 um process.

- **Smaller MIM arrays.** The flying capacitors are 100 pF, 90 pF and 60 pF (about 0.13 mm2 in all)
  against 2.9 mm2 in the original, since the load is 50 uA rather than 1 mA. The ratio 1/2 uses C1 alone,
  because all three in parallel would move over twice the ripple budget in one fire, and C2 and C3 are
  smaller so that 1/4 and 3/4 stay near 300 pC a fire at their largest headroom.
- **1.8 V logic with level shifters.** The controller is synthesised into sky130_fd_sc_hd cells at 1.8 V,
  and every enable, the clock and the fire request are level-shifted to VDD for the drivers.
- **Divided sensing into a PMOS-input comparator.** OUT and REF are divided by three in matched
  res_xhigh_po strings, so the comparator's inputs stay between 0 and 1.2 V. A double-tail comparator
  with a PMOS input pair on VDD serves that range without the original's negative rail, and its latch
  runs on 1.8 V so that the decision feeds the controller directly.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE on g5v0d10v5 devices, and the top `himquadcycler` |
| `rtl/controller.sv` | the controller |
| `synth/`, `cosim/` | the Yosys script, the JSON-to-SPICE netlister, the co-simulation shell and its SPICE wrapper |
| `flow/controller/` | the OpenROAD flow configuration, constraints and hooks of the controller |
| `analysis/` | the charge-flow analysis: output resistance per ratio, capacitor sizing, start ratio of any point |
| `layout/` | the power stage's drawing script, its make targets and its picture |
| `benches/` | channel testbenches, `benches/blocks/` block testbenches |
| `scripts/` | the point runner and figures script of the channel benches, and the deck wrapper for plain runs |
| `signoff/` | the locked limits, the project's configuration and `pending` |
| `doc/` | design review table, design notes, the analysis and layout pages, and the crossings run outside CI |
| `tests/` | unit tests, the controller testbench, the planted faults; `tests/cases/` holds test inputs written by the project |
