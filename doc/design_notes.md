# Design notes

Each entry is a design failure met while building the channel: what failed, its cause and its fix.

## Power stage, drivers and NOCG

- **Block benches ran at 3.3 V at every corner.** A default `.param vdd=3.3` in the deck overrode the corner's value, because the wrapper placed the corner ahead of the deck body. Block decks now carry no supply defaults.
- **Expressions in `.control` failed.** `{vdd}` is not expanded there, and `<` and `>` are read as redirection. The decks use `v(vdd)[0]`, `gt` and `lt`.
- **NOCG phases glitched at power-up.** The NOCG has no reset, so its flip-flop starts in either state. The glitch is harmless because every enable is low until the controller leaves reset, and no phase follows the first clock edge with FIRE_HV low.
- **NOCG idle charge misread as 1.8 pC a cycle.** The idle window of the NOCG bench still held the end of the fired cycle before it. With the window moved, the first NOCG drew 0.30 pC an idle cycle. Letting only the capture flip-flop see the clock, and gating the delay and hold chains with the captured FIRE, brings it to 0.15 pC at tt (0.3 uW at 2 MHz).
- **Nesting margin too small.** With L = 1.5 um delay inverters the nested phases led the outer ones by only 0.4 ns on and 1.2 ns off. L = 4 um inverters with a 50 fF MIM load give 3.3 ns and 5.1 ns.
- **Dead time off target.** L = 8 um with 0.2 pF gave 54 ns, L = 4 um with 72 fF gave 12 ns. L = 4 um with 162 fF gives 21 ns at tt and 15 ns at the ss 3.6 V crossing.
- **Top plate 0.31 V over VDD at ff.** When 3/4 fires down from near VDD, S1 and S8 share the step. S1 to S3 went from 60 um to 70 um and the PMOS halves of S8, S10 and S12 from 30 um to 25 um, which gives 0.24 V.
- **1/4 and 3/4 move up to 488 pC a fire at their largest headroom (VDD/4) at ff.** The limit is 300 pC. The slow-switching charge is 5.33 Ceff times the headroom, with Ceff = 3 / (1/C1 + 1/C2 + 1/C3), and switch resistance cannot hold it at ff without losing the 3/4 capacity needed at +2.0 V on 3.0 V at ss, because the switch spread runs the wrong way. C2 and C3 went from 100 pF to 90 pF and 60 pF (Ceff 79 pF), which 1/2 does not use. 1/4 at +0.2 V on 3.6 V at ff then moves 299 pC, and 3/4 at +2.0 V on 3.0 V at ss moves 100 pC on its last fire of four. The full VDD/4 headroom (3/4 in DOWN near VDD, 1/4 in UP at 0 V) is still over 300 pC and stays open.
- **1/4 delivers 30 pC a fire at 0.8 V on 3.0 V (the -2.2 V compliance point).** Twice the 20 uA load would need 40 pC, and ideal switches give only 27 pC at 50 mV of headroom. The load itself is met.

## Charge-flow analysis

- **The +/-2.0 V points fall short of twice the load.** At q1 and q3 at tt, and q2 and q4 at ff, the nearest ratio on the firing side has 0.2 V of headroom and carries 65 to 80 uA at 1 MHz of fires against the 100 uA of the rule. The rule had been checked only for 3/4 at ss. The analysis flags these points and still chooses that ratio, because it carries the load itself and the next ratio's stack does not fit. Not fixed: the sizing shows that a larger C1 and C2 would bring q1 at tt only from -24 % to -17 % of margin.
- **1/4 and 3/4 move 333 to 352 pC a fire at VDD/4 of headroom.** Their charge and the capacity of 3/4 at ss both follow 1/C1 + 1/C2 + 1/C3, so no choice of capacitors meets both the 300 pC limit and the capacity rule. Not fixed: it needs a shorter phase or weaker end-ratio switches. The analysis never chooses them at that headroom.
- **The usual FSL formula understated the switch loss 2.27 times.** 2 sum(R a_r^2) assumes phases that fill the fire period, but each phase lasts about 220 ns of the 1 us between fires. The analysis uses the phase time.

## Power stage layout

- **Magic DRC flagged 329 licon.9 and psdm.5a markers.** The PMOS gate contacts sat 0.19 um from the P diffusion where the rule asks 0.235 um. Gate contacts, npc and the li1 bar moved 0.045 um further out for both device kinds.
- **LVS refused the schematic.** It held the estimated plate and wire loads as ideal capacitors. They were dropped from `power_stage`, and every channel bench now simulates the extracted layout, which holds 0.5 to 0.8 pF of bottom plate to substrate per capacitor against the 1.2 to 2 pF estimated before.
- **Magic extracts 2.7 to 4.5 pF between the plates of each capacitor**, about 4.5 % of each array, which raises the 1/2 fire charge by 3 %. Narrowing met4 to the units changed it by under 2 %, so the full met4 sheets stay.

## Controller

- **ABC stopped with "status B".** Excluding every buffer cell left ABC with none to use. `buf_1` is allowed again.
- **Buffers landed on internal wire aliases.** Aliases of partly used buses survived `opt_clean`. The script runs `hilomap`, `splitnets` and `opt_clean -purge` before `insbuf`.
- **Falling-edge registers that reset to 1 cost a set flop and a clock inverter each.** The kit has no falling-edge flop with set apart from dfbbn. Every falling-edge register now resets low, and the start state (1/2, UP) is loaded while RET is open.
- **The POL synchroniser got inverted clocks.** A falling-edge flop without reset maps to dfxtp with an inverter. The synchroniser moved to CLK rising.
- **`$isunknown` on a 41-bit concatenation read 1 with every bit known in Icarus 13.** The testbench uses `^{...} === 1'bx`.
- **The RTL flops did not reset at time 0.** RST_N starting low gives no falling edge. The testbench asserts reset at 1 ns.
- **A POL scenario missed a broken band-pass check.** Its band samples were all stale, so acceptance waited for OUT anyway. The scenario now changes POL while OUT holds the old voltage with no firing, and checks that the first band sample is a BAND_DN pass.
- **ngspice lost clock edges in the kit flops at a 3 ns and a 10 ns maximum step.** Reset release came one and eight cycles late, followed by wrong gear steps and fires. Every channel bench runs with a 1 ns maximum step, which matches the RTL edge for edge.
- **Toggling registers double-toggled in the channel.** The cycle counter went from 1 to 3 at one falling edge. The CLK pin comes through 100 ohm with 2 ns edges and drove about 35 flip-flops directly, and the slow edge let a toggling register's new value race through. A kit clock buffer (clkbuf_4) is placed by hand in the RTL between CLK and the register bank.
- **A redundant guard flop on the enables.** The gear moves only on an edge with no fire after a cycle without one, so the enables load on every rising edge.

- **The search climbed past the best ratio and left start-up in the windows.** The first cut started every run at 1/2 in UP and searched one step at a time. The host now gives the start ratio on GEAR from the charge-flow analysis, and the search only leaves that home ratio for the end ratio on the firing side (1 in UP, 0 in DOWN), coming back by a probe. A stepwise search could not keep away from series ratios whose stack does not fit, nor from ratios on the wrong side of OUT, because the controller does not know V(OUT).
- **A pull-in of a few mV stepped the gear to the end ratio.** tran at tt started 5 mV above its target at 1/3, which moves about 1.9 times the load's charge a fire, so the three firing-side fires in a row of the first rule took it to ratio 0. A strong step now needs fifteen judged firing-side fires in a row, which lets the start and a load step pull in, while a ratio with no capacity lets OUT sag by at most 1.5 mV at 50 uA before the step.
- **The seek read OUT at its target as above it.** tracking at tt took DIR = DOWN with OUT 0.02 mV above REF, and DOWN fires at 1/2, which lies above OUT, then pushed OUT up and stepped to ratio 0. At the exact target the comparator's own offset decides. Benches start OUT to the side that the load pushes it, as a channel under load is found: 1.5 mV was not enough at ff, where the nominal schematic still read OUT 0.8 mV below its target as above it (the OUT and REF taps recover from the comparator's kick through different source impedances), so the preset is 2 mV. With mismatch, an offset larger than that can still pick the wrong direction.
- **The precondition mask moves on CLK falling.** The enables of a precondition fire are masked by falling-edge registers, set in the idle cycle of the change and cleared in the idle cycle after the fire, 250 ns from any phase. The controller testbench's timing check now flags an enable change inside a fired cycle instead of any change away from CLK rising.

## Comparator, sense divider and level shifter

- **Wrong decisions at 1 mV.** The latch regenerated before DI_P and DI_N rose, because its tail was stronger than the hold PMOS (2/0.5 each). The hold PMOS went to 4/0.5 and the latch tail to 1/1.
- **DI_P and DI_N pulled to -0.68 V when the tail turned on.** The strong 2/2 tail stepped TAIL, and the 165 um2 pair drew its channel charge from its drains. A 1/4 tail and the pair's well on TAIL bring it to -0.3 V, which remains.
- **Random decisions and an apparent 2.3 mV offset in the ramp bench.** A 1 ns maximum step is too coarse for decisions at the mV level. The comparator bench runs with a 0.2 ns maximum step.
- **Band offset of 8 to 12 mV.** The 0.42/2 bleed device was too strong. It is now 0.42/4.5, for 3.0 to 3.5 mV at the typical and outer corners.
- **Level shifter output not forced low with VDDL absent.** A complement made by a VDDL inverter is 0 V then, so the latch kept its old state. The complement is made in the VDD domain by a diode-limited PMOS stack gated by IN.
- **Wrong decisions in the channel for 0.5 to 1.5 mV at the taps.** When CLK_HV rose, the first comparator kicked both taps up by 0.95 V: the pair's well sat on TAIL, and DI climbed to TAIL and turned the pair fully on. The latch also started regenerating while DI_P - DI_N was only about 2 mV, so its own imbalance and the simulator's step decided. The reworked comparator has the wells on VDD, a short pair (60/2.8), a starved tail that is cut when the latch fires, and a detector that fires the latch only once DI reaches an NMOS threshold. The common-mode kick is now 90 to 125 mV and the decisions are right at 0.5 mV at tt, ss and ff with both a 1 ns and a 0.2 ns step.
- **ff decisions inverted at a 1 ns step but right at 0.2 ns.** The latch regenerated within one time step. Its tail is starved (0.42/2).
- **Both hold-latch inputs set after the latch was slowed.** Both latch nodes dip together before they split. The SET and RESET buffers are skewed to trip low.
- **Band offset of 4.8 mV with a 1 x 1 um cap.** The band offset now comes from a small MIM cap switched onto one integrator node. At 1 x 0.8 um it gives 2.3 to 4.2 mV over the corners, which is +39% at ff for BAND_DN against the 30% aim.
- **The sense-loop bench showed 0.08 mV at the taps where 0.5 mV was set.** The 1 kohm in series with REF drops about 1.3 mV at 3.6 V through the REF string. The bench raises its REF source by that drop.
- **Tap time constant 0.62 us against 0.23 us.** The resistor body's own capacitance to substrate (about 0.92 pF a string for 8,700 um2) dominates the 0.35 pF load. The two taps match, so supply ripple stays common mode. Not fixed.
- **Untrimmed offset of 6.4 mV at 3 sigma at the taps against 4 mV.** The offset bench over 25 fixed seeds (5.8 mV over 40) was fitted against each device pair's threshold mismatch. The input pair gives 1.30 mV sigma, as budgeted, but the latch input devices XMLIP and XMLIN (1 x 0.5 um, 17.5 mV sigma) reach the input with a gain of only about 12 and add 1.47 mV. Not fixed: the latch inputs need several times their area, or more gain before the latch fires, and even then the input pair alone leaves about 4 mV at 3 sigma, so it needs about 20 % more area as well.
- **The offset bench moved by 0.3 mV between steps.** Each search step carries the tap state of the one before, and a step that ended at another clock phase than it started shifted a tap by the 1 fC kick of one cycle (1.3 mV on the tap). Every step now ends at the clock phase it starts from.
- **Comparator drew about 12 uW at tt against a few uW.** The reworked comparator draws 1.8 uW at tt, because its tail is cut at the decision.

## Power-up and POL change

- **Both RET switches turn on while VDD ramps.** The power-up bench (kit-cell controller, both supply orders, RST_N low until VDDL is valid) drives both RET gates to VDD for about 100 ns of a 1 us VDD ramp, while VDD passes 1.2 to 1.6 V, and draws 8.5 mA at tt and 15.2 mA at ss into the VDD pin. Below about 1.6 V the level shifter's cross-coupled pair has no defined state: its complement node is too low to turn on the pull-down of the other side, so RETN_HV and RETP_HV sit at 0.5 to 0.7 V even with IN held low, and the RET drivers, whose phase inputs are tied to VDD, read that level as enabled. Not fixed: it needs a VDD power-on clamp that holds RETN low and RETPB high until VDD passes about 2 V, or a shifter that powers up low.
- **OUT and the plates go above VDD at power-up.** At ff with VDD first, the RET PMOS conduction above drags the floating OUT and RET pair up to VDD + 0.94 V. At tt with VDDL first, the charged cell holds OUT 0.55 V above the unpowered VDD through the switches' drain-to-well junctions for 1.5 us, and the plates follow. The second is what any cell wired to an unpowered chip does, limited by the cell's 600 ohm.
- **A POL change through zero never completes.** With RET at VSS, a reference of -0.05 V lies below VSS. Ratio-0 fires hold OUT at or above about 0 V, so the band samples never show OUT within 9 mV of REF and the change is never accepted. Near 0 V a ratio-0 fire moves OUT by only about 0.25 mV/us, so even a reference of -5 mV left OUT 9 mV away after 24 us. Not fixed: the acceptance rule needs another condition (for example OUT within the band of zero rather than of REF), or the host must hold Vref at zero until a status pin shows the change accepted.

## Channel simulation

- **Eight kit-cell channel runs at once ran out of memory.** A channel run with the controller as kit transistor cells holds about 2.8 GB. With seven of them and the co-simulated runs in parallel, the kernel killed runs, which read as failed points. `make signoff` now gives signoff one job for each 4 GB of memory, at most one a core.

- **Co-simulation ran only the first point of a deck.** After `reset` and a second `tran`, Icarus printed "This VVP simulation has already run and can not be reused" and d_cosim saw no ports. Every channel bench now runs one point per ngspice process through `scripts/run_points.py`, which also prints the CPU-seconds of the bench.
- **The start of every run dragged OUT and RET by up to 2 V.** Under `uic` every node starts at 0 V. The gate drivers started with wrong outputs for a few ns, and with VDDL already up each kit buffer of the controller glitched high, which latched both RET level shifters on (their complement node recovers through a weak stack in microseconds). Both RET switches conducted, the floating OUT and RET pair moved by 2 V, and when RET closed the two sense taps settled with unequal lags, so the first comparator sample at ff read OUT 0.9 mV below its target as above it and set DOWN. The fixture now starts VDD, the level shifters and the drivers in their idle states and lets VDDL rise through its board impedance, which leaves a 0.25 V drift of RET before it closes.
- **make psr ran only one point and the wrapper wrote point=None.** The psr deck now holds one point, and the deck wrapper's parameter substitution also matched `point == 1` inside expressions, then wrote `None` into later lines. The wrapper replaces assignments only, and make psr wraps and runs both points in their own ngspice processes (0.38 mV at tt with nominal passives).
- **A default parameter in the fixture overrode the deck's value.** ngspice keeps the last `.param` of a name, and the fixture came after the deck's own line. Decks that change a fixture default (psr's ripple, noload's preset) set it after the fixture's include.

- **Registers in the controller toggled twice, or on the wrong clock edge, in channel runs.** The cycle counter skipped values and FIRE changed on a rising edge. With ngspice's default truncation error tolerance (trtol = 7), the solver stepped over the kit flip-flops' internal transitions, which last about 100 ps, even with a 1 ns maximum step. With `trtol=1` the registers follow the RTL edge for edge in an 8 us run even with a 10 ns maximum step, while trtol = 2 and 3 still failed. A whole channel run with a 10 ns maximum step still flipped DIR once, 48 ns after a rising edge, when DEC switched. Every channel bench therefore set `trtol=1` and a 2 ns maximum step (5 ns since the runs were shortened; see below).
- **The hand-placed clock buffer shorted CLK to itself.** The RTL named the buffered clock `clk`, and SPICE node names ignore case, so the buffer's output was the CLK pin. The net is now `clk_buffered`, and the netlister refuses two names that differ only in case.
- **Channel runs were cut from 40 us to 25 us** (10 us to settle, 15 us window), to keep the whole CI run of about 70 channel transients well inside its time limit.
- **CI ran past its 120 minutes with 25 us runs.** On the machine CI runs on, one 25 us channel run costs 17 to 20 CPU-minutes at tt with eight runs in parallel, three times the figure measured before, so the 70 runs needed about 1,400 CPU-minutes. The controller's kit cells are 1,788 of the 2,520 transistors and set most of the cost of a time step; the time steps themselves follow the switching events, so a longer maximum step saves little (30,600 steps in 25 us at a 2 ns maximum, 23,700 at 5 ns, 21,600 at 10 ns). Without `ngbehavior=hsa` (a plain run) one run also held 3.8 GB, which eight in parallel do not fit in 24 GB; signoff sets it, and with it a run holds 1.7 to 2.4 GB. The fix is in the benches: reset is released at 0.3 us instead of 1.1 us, the maximum step is 5 ns, `bypass=1` skips the devices that do not move (16 % on a 4 us start-up), and the psr bench no longer runs its two clean points. q1, q2, tran and noload run 24 us with their window from 9 us to 24 us, so that the efficiency, ripple and power rows read the gear after its climb; every other run is 11 us with its window from 3.5 us (13 us and 3 us for psr, whose window must hold a whole 100 kHz period). The 11 us windows hold part of the start-up: the gear search and the recovery from the negative-current kick, which take up to 15 us, are not over in them. With 11 us runs for q1 and q2 too, quadrant I efficiency read 26 to 57 % against 55 %, because the window held the wrong-way fires at 1/2 before the gear had climbed, and no-load power read 58.6 uW with four wrong-way start-up fires in the window.
- **trtol = 2 moved reset release by a cycle.** In a 25 us q1 run with trtol = 2 and a 5 ns maximum step the gear timeline started 0.5 us early. trtol stays at 1. With trtol = 1 a 10 ns maximum step gave the same gear timeline and figures within 1 % in tran, and the same gear timeline in q1; the benches use 5 ns.
- **DIR changed once at ff in q1, 40 ns after a rising clock edge.** With a 5 ns maximum step and `bypass=1`, DIR went from UP to DOWN at 21.04 us inside a BAND_UP sample, when DEC settled, with OUT 0.4 mV above its target, and the next fire ran DOWN at 3/4 below OUT. DIR is a falling-edge register and the band is 9 mV, so the logic cannot make this change; the same signature was seen once at a 10 ns step and never in the 2 ns runs without bypass. It is taken to be the simulator stepping over the register's internal transition, but this is not proven: a supply or substrate upset of the register when the comparator's latch fires is not excluded. Not fixed; `q1_direction_flips` and `q1_wrong_way_fires` stay pending at ff.
- **A faster gear search overshot further.** The gear climbs one step every 4 us (three firing-side results in a row), so q1 reaches 3/4 only at 10 us. A search rule that stepped after every firing-side result from a start or a flip, until the first result on the other side, climbed one step every 2 us but passed the best ratio sooner: q1 reached 1 at 8.3 us, and after the negative-current kick q2, tran and the ratio-0 point all ran down to ratio 0, where a q2 plate went 0.78 V below VSS. The first fire at a new ratio starts from the old ratio's capacitor voltages and moves less than the fires after it, so one result per step judges the ratio too early. The change was taken back; the gear search is still open.
- **The gear overshoots after start-up and stays too strong through the window.** In q1 at tt the channel leaves reset at 1/2 in UP with OUT at +2.0 V, so its first fires pull OUT down about 5 mV before the gear reaches 3/4. The catch-up fires at 3/4 then leave DEC on the firing side three times in a row, and the gear steps on to 1, which moves about 3 mV a fire. In q2 the same happens in DOWN after the start-up kick (1/3, then 1/4). The weak-shift probe that would step back needs a 32-cycle window with at most 6 fires, which the start-up fires fill, so the gear returns only after the measuring window. Not fixed in this cut: ripple and efficiency at those points are read with the gear one or two steps too strong.
- **A plate swings up to 0.77 V beyond a rail in q2.** The excursion follows a ratio change: a capacitor that the previous ratio left floating carries a charge that does not suit the new topology, so the first phase of the new ratio drives one of its plates past a rail. The switch order inside a phase cannot prevent it. Not fixed.
- **The psr clean runs doubled the bench.** The added deviation was the difference of the peak errors of a run with and a run without ripple, two chaotic runs whose fires fall differently. It is now the amplitude of the output's component at the ripple frequency, from a least-squares fit of offset, slope, sine and cosine over a whole period, which needs only the run with ripple.
- **Supply rejection read 33 mV at ff.** The added deviation was taken from the largest distance between OUT - RET and REF - RET. The bench buffer moves REF with RET at once, while the REF pin follows through its 1 kohm source, so every fire that bounced the supply put a nanosecond spike of up to 36 mV on the target. The peak is now taken against the mean target over the window, which gives 0.2 to 2.5 mV.
