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

All figures below are simulated on schematic netlists: every analog block as transistors and the controller
as the kit's transistor cells, with no layout extracted. They come from `signoff run
signoff/himquadcycler.toml` on 2026-12-22 on the machine CI runs on, with the q1, q2, tran and noload
benches taken from a run of those four benches alone with the same decks; the whole `bash .ci/run` on a
clean clone gives the same figures (the runs are deterministic). Rows that are not met stand in
`signoff/pending` with their reasons. q1, q2, tran and noload read a 15 us window after 9 us; the other
benches read a 7.5 us window after 3.5 us (psr 10 us after 3 us), which still holds part of the start-up
(see "Channel testbenches" below).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Quadrant I efficiency, +2.0 V, +50 uA | at least 55 % | 62.5 % | 64.3 % | 64.3 % | met |
| Quadrant II efficiency, +2.0 V, -50 uA | at least 35 % | 33.9 % | 27.9 % | 29.1 % | pending |
| Tracking error, +1.5 V and -1.5 V, 20 uA | at most 30 mV | 7.6 mV | 9.6 mV | 6.5 mV | met |
| Tracking error with mismatch, 10 samples | at most 30 mV | 11.9 mV (worst sample) | | | met |
| Compliance error, +2.2 V and -2.2 V, 20 uA, VDD 3.0 V | at most 30 mV | 21.5 mV | 21.3 mV | 21.4 mV | met |
| Skipped free cycles at compliance | at least 5 % | 14 % | 14 % | 25 % | met |
| Ripple, +2.0 V, +50 uA | at most 5 mV | 7.4 mV | 12.0 mV | 5.5 mV | pending |
| Ripple, +2.0 V, -50 uA | at most 5 mV | 9.0 mV | 9.8 mV | 9.6 mV | pending |
| Ripple, -2.0 V, -50 uA | at most 5 mV | 22.1 mV | 22.6 mV | 21.5 mV | pending |
| Ripple at the largest headroom, 50 uA | at most 5 mV | 14.3 mV | 12.8 mV | 14.3 mV | pending |
| Added deviation, 100 mV at 100 kHz on VDD | at most 4 mV | 1.5 mV | 0.9 mV | 1.6 mV | met |
| No-load control power | at most 30 uW | 37.3 uW | | | pending |
| Error, -2.0 V, -50 uA (quadrant III) | at most 30 mV | 3.0 mV | 7.3 mV | 0.5 mV | met |
| Quadrants regulating within 30 mV while skipping | 4 | 4 | | | met |

The model, its agreement with the transistors, the controller's sign-off bench and its OpenROAD flow, the
drawn power stage and the planted faults are not built yet, and are listed in `signoff/pending`.

Two faults of this first cut dominate the misses. The gear climbs from 1/2 one step every 4 us, OUT
falls behind on the way, and the catch-up fires then step the gear past the best ratio (to 1 in quadrant
I, to 1/4 in quadrant II); the weak-shift probe that steps it back comes late or after the window, so
ripple and quadrant II efficiency are read at the wrong ratio. A flying capacitor that one ratio leaves
floating also carries a charge that does not fit the next ratio, and drives a plate up to 0.84 V beyond a
rail in the first phase after a ratio change. The tracking and compliance errors are larger than in the
25 us runs of the first delivery (2.4 and 8.4 mV at tt) because their 11 us windows now hold the
recovery from the negative-current kick. One DIR change at ff in q1, 40 ns after a rising clock
edge, is taken to be a simulator artefact and is listed as pending.

The controller synthesises to 164 sky130_fd_sc_hd cells (1,788 transistors).

## Using it

You need the sky130A kit under `$PDK_ROOT`, ngspice, Yosys (with `read_slang`), Icarus Verilog,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command (see below).

| Command | What it does |
|---|---|
| `make tran` | Runs the whole channel on transistors at one point and prints efficiency, ripple and tracking error. The defaults are quadrant III at -2.0 V and -50 uA, typical corner. Set `CORNER VDD TEMP VOUT IOUT`, for example `make tran CORNER=ss VDD=3.0 TEMP=-40 VOUT=-2.2 IOUT=20u`. |
| `make psr RIPPLE=100m FREQ=100k` | Prints the added output deviation for that ripple on VDD, at +1.5 V and -1.5 V. |
| `make test` | Builds everything from source (the controller is synthesised into kit cells), runs the project's own tests, and runs `signoff run` whole on every configuration in `signoff/`. |
| `make synth` | Synthesises `rtl/controller.sv` into `build/synth/controller.spice`, a netlist of sky130_fd_sc_hd cells. |
| `make block BENCH=name` | Runs one block testbench of `benches/blocks/` at one corner. |

`signoff` is a tool that this project needs. It judges the benches against the specification's rows at
every corner and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, which CI prints.

## Channel testbenches

Each channel testbench in `benches/` drives the whole channel, with every analog block as transistors and
the controller as the kit's transistor cells. The cell is an EMF behind R_AE (100 ohm) and R_WE (500 ohm),
set so that the cell draws the chosen current at the target voltage. A 100 nF capacitor with 20 mohm ESR
sits across OUT and RET. Supplies, clock and reset come through board and package impedance with 2 ns
edges. OUT starts at its target and the flying capacitors start discharged. Reset is released at 0.3 us.
The q1, q2, tran and noload runs last 24 us, with the figures taken over the window from 9 us to 24 us, so that
the efficiency, ripple and power rows read the gear after its climb. Every other run lasts 11 us, with a window from
3.5 us to 11 us (the psr runs last 13 us, with a window from 3 us to 13 us that holds a whole period of
the 100 kHz ripple). The runs are this short so that the whole sign-off, 64 channel transients over three
corners and ten mismatch samples, fits in CI's time: each microsecond of channel time costs between half
a CPU-minute and one. The 11 us windows therefore hold part of the start-up. The gear climbs one step
every 4 us from its start at 1/2, and the recovery from the negative-current kick below takes up to
15 us, so those figures are read before the channel has settled (see the design notes).

At negative cell current the channel leaves reset in UP, and the cell current alone would take longer
than the run to lift OUT past the direction band. These runs therefore draw an extra 500 uA for the
first 2.7 us, so the channel flips to DOWN at its first direction sample. Every run must fire in its window.

| Figure | Definition |
|---|---|
| `error_mv` | mean of V(OUT) - V(REF) over the window, with REF taken at the pin (RET + Vref) |
| `ripple_mv` | peak-to-peak of V(OUT) - V(RET) over the window |
| `efficiency_pct` | P_cell / P_in when the cell takes energy, -P_in / P_cell when it gives energy. P_in counts everything drawn from VDD, VDDL and REF. The output capacitor's energy change is counted with the cell. |
| `skipped_pct` | samples that did not fire, as a share of the samples that were free to fire (no fire in flight and not a direction sample) |
| `fires`, `back_to_back_fires`, `wrong_way_fires`, `direction_flips` | fired cycles in the window, those in consecutive cycles, those whose ratio pulls OUT away from the target, and direction changes |
| `plate_margin_mv` | the smallest margin of any flying-capacitor plate to -0.3 V and to VDD + 0.3 V over the run |
| `deviation_mv` | amplitude of the component of V(OUT) - V(RET) at the ripple frequency when 100 mV peak to peak at 100 kHz is added on VDD, from a least-squares fit of offset, slope, sine and cosine over the window; the worse of +1.5 V and -1.5 V |
| `power_uw` | power drawn from VDD, VDDL and REF less the power delivered at OUT, with no cell current |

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
| `synth/` | the Yosys script and the JSON-to-SPICE netlister |
| `benches/` | channel testbenches, `benches/blocks/` block testbenches |
| `scripts/` | the figures script for channel benches and the deck wrapper for plain runs |
| `signoff/` | the locked limits, the project's configuration and `pending` |
| `doc/` | design review table, design notes and the crossings run outside CI |
| `tests/` | unit tests, the controller testbench; `tests/cases/` holds test inputs written by the project |
