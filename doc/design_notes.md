# Design notes

Each entry is a design failure met while building the channel: what failed, its cause and its fix.

## Power stage, drivers and NOCG

- **Block benches ran at 3.3 V at every corner.** A default `.param vdd=3.3` in the deck overrode the corner's value, because the wrapper placed the corner ahead of the deck body. Block decks now carry no supply defaults.
- **Expressions in `.control` failed.** `{vdd}` is not expanded there, and `<` and `>` are read as redirection. The decks use `v(vdd)[0]`, `gt` and `lt`.
- **NOCG phases glitched at power-up.** The NOCG has no reset, so its flip-flop starts in either state. The glitch is harmless because every enable is low until the controller leaves reset, and no phase follows the first clock edge with FIRE_HV low.
- **NOCG idle charge misread as 1.8 pC a cycle.** The idle window of the NOCG bench still held the end of the fired cycle before it. With the window moved, the first NOCG drew 0.30 pC an idle cycle. Letting only the capture flip-flop see the clock, and gating the delay and hold chains with the captured FIRE, brings it to 0.15 pC at tt (0.3 uW at 2 MHz).
- **The NOCG capture flip-flop had no hold margin.** Its master and slave ran on one inverter pair, so both were open for about 0.12 ns after CLK_HV fell. FIRE_HV falls about 1 ns after CLK_HV at the end of a fire, and `ratio_change` in plain ngspice at ss, which changes FIRE on the same edge as CLK, lost PH2 because the falling FIRE_HV passed both latches. Sign-off's simulator mode landed on the other side of the same race. The latches now run on local clocks. The slave opens only once the master has closed, and the master opens only after an RC guard (3.4 Mohm of res_xhigh_po) from the closed slave, 11.1 ns at tt, 18.4 ns at ss and 6.7 ns at ff, against the 3.0, 9.9 and 2.0 ns by which a FIRE_HV edge leads CLK_HV falling (the FIRE rise, whose shifter is faster). The capture now fails only when FIRE moves by about 246 ns, and ratio_change passes in plain ngspice at ss with 129 mV of plate margin (`make block BENCH=nocg` at tt, `signoff sim ... nocg` at ss and ff, schematic).
- **The guard's slow edge drew crowbar current.** With a static NAND on the RC node and a weak keeper on its output the NOCG drew 0.36 pC an idle cycle at tt. master_on_b now floats high during the guard and a feedback NMOS latches it low once the RC trips, and the new gates are of minimum width. The NOCG draws 0.245 pC an idle cycle at tt against 0.126 pC for the old flip-flop with the same stimulus, about 0.8 uW more at 2 MHz. The resistor's own capacitance (about 16 fF) is most of the increase.
- **The NOCG bench moved FIRE on the capturing clock edge.** Its ideal FIRE changed together with CLK rising, so its phase figures rested on a zero-hold race that the old flip-flop won and the new one lost. FIRE now moves in the middle of the low half, and the capture is checked on a second NOCG behind a kit register and both level shifters, with FIRE swept against CLK.
- **A kit register in the NOCG bench dropped a clock edge at a 1 ns step.** At one shift (8 ns at tt) the sweep's FIRE register held FIRE for a second cycle, which read as a failed capture. The sweep's runs set trtol = 1, and the deck now stops if FIRE_HV does not move by exactly the shift.
- **Nesting margin too small.** With L = 1.5 um delay inverters the nested phases led the outer ones by only 0.4 ns on and 1.2 ns off. L = 4 um inverters with a 50 fF MIM load give 3.3 ns and 5.1 ns.
- **Dead time off target.** L = 8 um with 0.2 pF gave 54 ns, L = 4 um with 72 fF gave 12 ns. L = 4 um with 162 fF gives 21 ns at tt and 15 ns at the ss 3.6 V crossing.
- **Top plate 0.31 V over VDD at ff.** When 3/4 fires down from near VDD, S1 and S8 share the step. S1 to S3 went from 60 um to 70 um and the PMOS halves of S8, S10 and S12 from 30 um to 25 um, which gives 0.24 V.
- **1/4 and 3/4 move up to 488 pC a fire at their largest headroom (VDD/4) at ff.** The limit is 300 pC. The slow-switching charge is 5.33 Ceff times the headroom, with Ceff = 3 / (1/C1 + 1/C2 + 1/C3), and switch resistance cannot hold it at ff without losing the 3/4 capacity needed at +2.0 V on 3.0 V at ss, because the switch spread runs the wrong way. C2 and C3 went from 100 pF to 90 pF and 60 pF (Ceff 79 pF), which 1/2 does not use. 1/4 at +0.2 V on 3.6 V at ff then moves 299 pC, and 3/4 at +2.0 V on 3.0 V at ss moves 100 pC on its last fire of four. The full VDD/4 headroom (3/4 in DOWN near VDD, 1/4 in UP at 0 V) is still over 300 pC and stays open.
- **1/4 delivers 30 pC a fire at 0.8 V on 3.0 V (the -2.2 V compliance point).** Twice the 20 uA load would need 40 pC, and ideal switches give only 27 pC at 50 mV of headroom. The load itself is met.

## Charge-flow analysis

- **The +/-2.0 V points fall short of twice the load.** At q1 and q3 at tt, and q2 and q4 at ff, the nearest ratio on the firing side has 0.2 V of headroom and carries 65 to 80 uA at 1 MHz of fires against the 100 uA of the rule. The rule had been checked only for 3/4 at ss. The analysis flags these points and still chooses that ratio, because it carries the load itself and the next ratio's stack does not fit. Not fixed: the sizing shows that a larger C1 and C2 would bring q1 at tt only from -24 % to -17 % of margin. With the margin of 1.36 (below) only q2 and q4 at ff still fall short.
- **1/4 and 3/4 move 333 to 352 pC a fire at VDD/4 of headroom.** Their charge and the capacity of 3/4 at ss both follow 1/C1 + 1/C2 + 1/C3, so no choice of capacitors meets both the 300 pC limit and the capacity rule. Not fixed: it needs a shorter phase or weaker end-ratio switches. The analysis never chooses them at that headroom. That holds for the margin of two. With the margin of 1.36 (below) the sizing's margin-first set meets both, and the drawn cells stay as they are.
- **The usual FSL formula understated the switch loss 2.27 times.** 2 sum(R a_r^2) assumes phases that fill the fire period, but each phase lasts about 220 ns of the 1 us between fires. The analysis uses the phase time.
- **Twice the load refused 3/4 at +2.0 V and +50 uA on 3.0 V at ff.** 3/4 carries 87.7 uA there, so the analysis gave ratio 1, which moves 268 pC a fire at 1.0 V of headroom. The factor of two had been set for the slow pull-in from the start preset, not from what the controller needs. A ratio must pull back a deficit before fifteen judged firing-side fires in a row step the gear to the end ratio, and a full load step (0.5 mV) and the comparator's ripple (2 mV) take 14 fires at 50 uA when the ratio carries 1.36 times the load. The margin is now 1.36. No bench point changes its gear at its own corner, q1, q3, ripple_q2 and ripple_q4 at tt and ripple_q4 at ss are no longer flagged, and with VDD at 3.0 V q1 takes 3/4 at tt and ff. With this margin the sizing's margin-first set (135.4, 87.5 and 39.3 pF) meets both the 300 pC limit and the capacity rule.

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
- **A start on the wrong side of REF ran away on ratio 1.** With OUT started 0.5 mV below REF at -0.24 VDD and +50 uA at ff (the ripple point on ratio 1), the seek read OUT as above REF and set DOWN on the host's ratio 1. Every ratio-1 fire raised OUT, which kept DEC on the firing side of DOWN, and no flip came, because a flip in DOWN needs OUT below the band. OUT climbed 22 mV in 17 us with ten wrong-way fires (`signoff sim ... ripple --corner ff`, extracted power stage, a trial start preset). A real channel meets the same case when the host starts at the cell's own voltage. Ratio 1 can only raise OUT and ratio 0 can only lower it, so the seek now takes the direction from those two end ratios and from the sample only for the others. Two cases in the controller testbench fail without the change, and the settle bench starts a third point on ratio 1 with OUT 2 mV above REF while the load pulls it down. A middle ratio on the wrong side of OUT, after a wrong first sample, still fires the wrong way until fifteen judged fires step it to the end ratio, as the settle bench's UP point shows.
- **The precondition mask moves on CLK falling.** The enables of a precondition fire are masked by falling-edge registers, set in the idle cycle of the change and cleared in the idle cycle after the fire, 250 ns from any phase. The controller testbench's timing check now flags an enable change inside a fired cycle instead of any change away from CLK rising.

- **The stock flow deleted the controller's clock buffer.** Global placement took the RTL's hand-placed `sky130_fd_sc_hd__clkbuf_4` for a synthesis buffer, removed it, and built the clock tree from the CLK pin, which the buffer is there to keep away from the registers. The flow now marks it do-not-touch before the floorplan (`flow/controller/keep_clock_buffer.tcl`). A cell so marked is skipped when the power grid connects supplies, so the hook releases it around `global_connect` after the grid; the final database holds the buffer with its supply pins on VDD and VSS, in the clock path.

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
- **Tap time constant 0.62 us against 0.23 us.** The resistor body's own capacitance to substrate (about 0.92 pF a string for 8,700 um2) dominates the 0.35 pF load, so at their largest headroom ratios 0 and 1, which move OUT by up to 2.4 mV in phase 2, left the next regulation sample reading the old OUT, and the channel fired twice. Each leg of both strings is now bridged by MIM capacitance at about equal RC: three 30 x 30 um units (5.5 pF) from OUT or REF to the tap and six 30 x 27.5 um units (10.0 pF) from the tap to VSS, 15,300 um2 for the two strings. Every top plate sits on a tap and every bottom plate on OUT, REF or VSS, and the strings keep their length and width. A 3 mV step of OUT or REF that ends at the comparator's clock edge now shows 99.9 to 100.2 % of its DC share at the tap 159 ns later at tt, 100.0 to 100.6 % at ss and 99.7 to 99.9 % at ff (`signoff sim ... divider`, schematic), and the tap reads 103.6 % as the 20 ns edge ends, so its 63 % point falls within the edge. Note that a mismatch between the capacitor and resistor ratios now decays with the 10 us of R/3 and the 16 pF on the tap, so the capacitor ratio, not the resistors, sets what the comparator sees in the cycle after a fire.
- **The first cut of the lower leg read 98.7 % at the decision.** Six 30 x 28 um units (10.2 pF) below the tap put the capacitive share 2.4 % above one third at the edge, but the upper leg's body (0.61 pF) then charges through the string for about 0.2 us and draws its charge from the tap. The units went to 30 x 27.5 um, so the tap starts 3.6 % high and has come down to the step when the comparator decides.
- **The divider bench read a falling step 1.2 % larger than a rising one.** The comparator's input capacitance changes by about 0.2 pF between reset and integration, so its kick on a tap depends on the tap's level, and the falling step was read against a baseline half a cycle out of phase. Each reading is now taken against a held copy of the divider and comparator, and against the same clock phase a cycle earlier, and both directions agree within 0.01 %.
- **The sense-loop deck failed at every corner.** It read DEC 100 ns after the clock edge, while the resized comparator decides in up to 159 ns at ss, and its band searches stopped at 4.5 mV. With the compensated divider a third fault showed: the deck changed the tap difference 10 ns after a rising edge, and since the taps now follow at once, that edge's decision already saw the change, so every alternating sample read the next value (94 wrong decisions at tt). DEC is now read 200 ns after the edge, the tap difference changes 10 ns after the falling edge, and the band searches start at 6 mV. At tt the deck then reads 2 wrong decisions, both at clock 7 (the first counted sample) at 1.2 V common mode, where DEC is still low at 200 ns and the register takes the right bit, bands of 2.39 to 2.64 mV and a common-mode kick of 12.6 mV with 0.05 mV between the taps. At ss it reads 34 wrong decisions, all in the first held run at 1.2 V common mode (clocks 7 to 23, +0.5 mV read low and registered low, in both the 1 ns and the 0.2 ns run), while both band searches find 2.13 to 2.39 mV. At ff the 1 ns run reads 14 wrong decisions, and in every one DEC is right at 200 ns while the register, clocked on the falling edge that also resets the comparator, keeps the previous bit. Its bands are 2.88 to 2.89 mV, and the 0.2 ns run at ff was not completed. Not fixed: the ss start and the ff register race lie in the comparator and the timing of its register, which were left as they are (`make block BENCH=sense_loop CORNER=tt`, `ss` and `ff`, schematic, about 25 minutes a corner).
- **The offset bench lifted both taps to about 3.6 V at the start of every step.** Its `.ic` left out VDD and VDDL, so under `uic` the supplies started at 0 V and the pair's well capacitance lifted the taps, which were still 0.24 V high at the decision 550 ns later. The `.ic` now sets the supplies. The old sizes then read 6.97 mV at 3 sigma over the 25 seeds (-7.21 mV on the low side) instead of 6.37 mV.
- **Untrimmed offset of 6.97 mV at 3 sigma at the taps against 4 mV.** A fit of each seed's offset against each device's threshold shift (within 0.25 mV on every seed) gave a weight of 1.0 for the input pair, 0.095 for the latch inputs XMLIP and XMLIN (a gain of about 10.5 ahead of the latch) and under 0.01 for every other device. The pair went from 60/2.8 to 90/2.8 (1.31 to 1.08 mV sigma) and the latch inputs from 1/0.5 to 4/2 (16.4 to 4.1 mV sigma, 0.40 mV at the taps). Latch inputs of 2/2 still left -4.07 mV. The bench now reads +3.38 and -3.83 mV (mean plus and minus 3 sigma, tt, schematic, `signoff sim ... comparator_offset --samples 25`), and the row holds both sides. The fit predicts about 3.5 mV at 3 sigma for the whole population, so the margin is small. The decision at 1 mV takes 87 to 113 ns at tt and up to 159 ns at ss (was 55 to 71 ns at tt), inside the 250 ns half period, and the comparator draws 2.4 uW at tt instead of 1.7 uW.
- **The band offset fell to 1.6 to 1.9 mV after that resize.** The DI nodes carry about 70 % more capacitance. The band MIM caps went from 1 x 0.8 um to 1 x 1.5 um, which gives 2.45 to 3.61 mV over tt, ss and ff.
- **A mismatch sample did not reproduce outside sign-off.** Plain ngspice, as `make block` runs it, draws other mismatch values for the same seed than signoff, which loads the kit's spinit (`ngbehavior=hsa`): sample 17 gave -0.16 mV plain and -5.34 mV in sign-off. A hand rerun of a sample needs `SPICE_SCRIPTS=$PDK_ROOT/sky130A/libs.tech/combined`.
- **The offset bench moved by 0.3 mV between steps.** Each search step carries the tap state of the one before, and a step that ended at another clock phase than it started shifted a tap by the 1 fC kick of one cycle (1.3 mV on the tap). Every step now ends at the clock phase it starts from.
- **Comparator drew about 12 uW at tt against a few uW.** The reworked comparator draws 1.8 uW at tt, because its tail is cut at the decision.

- **The comparator's band follows the MIM corner.** The 1 x 1.5 um band capacitors move -23 % and +27 % between the kit's low and high capacitor corners, so the band reads 1.82 to 2.05 mV at ss with low R and C and 4.42 to 4.55 mV at ff with high R and C, against 3 mV +/-30 % (`make block BENCH=comparator ... PASSIVES=low|high`, see the crossings page). The spread over the four corners (2.5 to 1) is wider than the tolerance allows, so a resize cannot mend it; the band needs a ratio of like capacitors. Not fixed.

## Power-up and POL change

- **Both RET switches turned on while VDD ramped.** The power-up bench (kit-cell controller, both supply orders, RST_N low until VDDL is valid) drove both RET gates to VDD for about 100 ns of a 1 us VDD ramp, while VDD passed 1.2 to 1.6 V, and drew 8.5 mA at tt and 15.2 mA at ss into the VDD pin. Below about 1.6 V the level shifter's cross-coupled pair has no defined state: its complement node is too low to turn on the pull-down of the other side, so RETN_HV and RETP_HV sat at 0.5 to 0.7 V even with IN held low, and the RET drivers, whose phase inputs were tied to VDD, read that level as enabled. A power-on clamp (`cells/power_on_clamp.spice`) now drives the phase inputs of both RET drivers and holds them off until VDD passes 2.34 V at tt (2.64 V at ss, 2.03 V at ff on a 100 us ramp). A PMOS diode senses VDD against a long sink that the held state switches on, so the release snaps and the released clamp draws only leakage (2.2 nA at tt). The power-up bench now reads 0.007 V of overlap at tt (was 1.61 V) and 2.5 mA of peak supply current (was 8.5 mA), and RET still closes after release (`signoff sim ... power_up --corner tt`, schematic). The release sits near 2.3 V rather than 2 V because on a 100 us ramp with VDDL absent the RET shifter first latches the wrong way at 1.15 V and is forced right only at 2.02 V. The clamp does not re-arm on a falling supply (a defined falling trip needs a bias current that the no-load budget cannot pay), and after VDD collapses at ff and 85 C, SENSE keeps about 0.4 V through the diode's junction, so a restart within 20 us releases at once; after 200 us off it is clean.
- **First cuts of the clamp failed.** A keeper NMOS on the shifter's RESET node (gate on SET) made the shifter latch the wrong state at 1.1 V, because SET carries more capacitance and RESET leads at power-up. A clamp of plain inverters with no capacitors started released, since SENSE followed VDD through the wide diode while HOLD sat at 0 V; a strong decision PMOS, a weak NMOS and MIM capacitors on SENSE and HOLD fixed it. READY then followed VDD up to about 0.5 V on 1 us ramps, and at ss on slow ramps, before HOLD rose; a larger capacitor on HOLD and one on READY fixed that. A weaker decision NMOS (0.42/8) meant to ride out the restart residual pushed the release to 3.1 to 3.6 V and still failed the ff restart, so it was taken back.
- **OUT and the plates go above VDD at power-up.** At ff with VDD first, the RET PMOS conduction above drags the floating OUT and RET pair up to VDD + 0.94 V. At tt with VDDL first, the charged cell holds OUT 0.55 V above the unpowered VDD through the switches' drain-to-well junctions for 1.5 us, and the plates follow. The second is what any cell wired to an unpowered chip does, limited by the cell's 600 ohm.
- **With RST_N held high the channel started wrong.** The power-up bench presets every kit flip-flop to 0 or to 1 by `.ic` on its latches (VDDL first, RST_N high, the presets written by `synth/register_presets.py`). From all 1, closed and polarity put RET on VDD with POL low once the clamp released, OUT sat 0.96 V above VDD and the plates 0.93 V above it, and a run to 30 us showed no recovery, because only the POL acceptance rule can open the switch. From all 0, the logic left its synchroniser while VDD was absent, its direction sample set DOWN, and OUT inside the band never fired (-628 mV of plate margin and no fire, `signoff sim ... power_up --corner tt`). The controller's reset is now the host's RST_N and the clamp's release together: a thick-oxide inverter brings SUPPLY_READY into the VDDL domain and a NOR gate holds the controller in reset until VDD has passed the release. With the gate, all four power-up points fire the right way after release, both RET gates overlap by 0.015 V at most, the peak supply current is 0.59 mA (2.7 mA before, with VDDL first), and the plate margin is -252 mV in the three VDDL-first points, the charged-cell case below (`signoff sim ... power_up --corner tt`, extracted power stage). With VDD first and RST_N high the clamp releases before VDDL brings the registers up, so that order still needs RST_N low until VDDL is valid, or a power-on detector on VDDL.
- **The first reset gate was a kit cell that the channel netlists do not carry.** An `sky130_fd_sc_hd__and2b_1` in the core stopped every channel run with "unknown subckt", because the runs load only the kit cells that the controller's netlist or the co-simulation boundary uses. The gate is now an inverter and a NOR of thick-oxide devices in `cells/himquadcycler.spice`.
- **A POL change through zero never completed.** The first POL-change bench moved POL at the zero crossing of a 1 us ramp of Vref from +0.05 V to -0.05 V. OUT lags such a ramp by about 50 mV, so no band sample showed it near REF, and once REF lay below VSS ratio-0 fires held OUT at or above about 0 V and the change was never accepted. Holding the reference at -5 mV still left OUT 9 mV away after 24 us, because near 0 V a ratio-0 fire moves OUT by only about 0.25 mV/us. An acceptance on fires pinned at the end ratio was considered and dropped: near its target a ratio-0 fire moves OUT by about a thousandth of its voltage, so fifteen fires cannot tell a cell near zero from one still 0.3 V away. The host protocol settles it instead: the host moves POL and GEAR while the channel still tracks a reference inside 0.1 V of zero, and takes Vref through zero once RET has moved, with GEAR set for the move (3/4 in DOWN for a move down on RET at VDD). The bench moves POL at 4 us and starts its ramp at 9 us. In its tt run (schematic blocks, extracted power stage) two 1/4 fires of 3.3 mV had left OUT 6.5 mV above REF, near the top of the band, so the change was accepted only at 10.5 us: the BAND_UP sample at 8.5 us found OUT inside the band and the BAND_DN sample after the ramp found it above REF less the band. RET moved to VDD with the cell at +0.055 V, OUT rose to VDD + 0.055 V, and 3/4 then took OUT down at about 5 mV/us, 54 mV from the new target at the end of the run. A host that moves POL in the middle of a fast ramp still has its change held until OUT is in the band of REF.

## Channel simulation

- **Ripple in quadrant II, the quadrant count and the headroom ripple read the pull-in from the start.** q2 read 6.2 mV at tt and ss, the quadrants bench counted 2 of 4 quadrants regulating, and the headroom ripple read 7.2 to 9.4 mV, all in windows that opened at 4.5 or 5.5 us. OUT starts 2 mV on the load side and drifts another 1.3 mV before the first fire at 3.5 us, and a ratio that carries twice the load pulls it back at only about 1 mV/us. At ss q2 pulled in to -2.7 mV by 10 us, because the comparator's threshold sits about 2 mV lower while fires come every other cycle than after a pause, then drifted back up for 5 us before its next fire. The windows now open after the pull-in: q2 runs 15 us with its window from 9.5 us (2.70, 2.63 and 2.04 mV at tt, ss and ff), the quadrants 14.5 us from 9.5 us (all four regulate at tt), and the ripple points 13 us from 6.5 us (3.04, 4.65 and 4.77 mV at the largest headroom, set by 1/4 at +0.2 V), so that each window holds a whole fire period. These are `signoff sim` runs of each bench at one corner, with the extracted power stage and the other blocks as schematics, and with the comparator before its resize for offset. They add about 30 CPU-minutes to the sign-off.

- **A host ratio two codes off.** The settle bench starts +2.0 V at +50 uA two codes weak (1/3 at tt and ff, 1/2 at ss, all below OUT) and +2.0 V at -50 uA two codes strong (1/4). The UP point fires the wrong way until fifteen judged firing-side fires step it to ratio 1 at 20.5 us, and it is back within 30 mV of its target at 30 us at tt (20 us at ss, 26 us at ff), with up to 64 mV of error on the way. It never reaches the analysis's 2/3: an 84 us run at tt showed the probe return to 1/3 at 65.5 us, fire three times the wrong way (a 10 mV dip) and go back to ratio 1 at 74.5 us, which repeats every nine windows. The DOWN point keeps 1/4, which carries the load, but every 1/4 fire from 2.0 V (1.175 V of headroom) lifts plate t1 0.35 V above VDD at tt and 0.37 V at ff. Not fixed: the controller does not know V(OUT), so it cannot refuse a host's ratio whose stack does not fit, and the row `settle_plates` stays open. These runs (`signoff sim ... settle`, schematic blocks with the extracted power stage) cost 13 CPU-seconds a channel microsecond, so the bench runs at tt only.
- **The idle-power deck stopped at 2.3 ns, then collapsed its time step.** Under `uic` the OUT string's pin behind an ammeter started at 0 V; an `.ic` on that pin and supplies through board impedance fixed the first. With ten zero-volt ammeters KLU cut its step to nothing within 60 ns, whichever way the step was set; one-ohm resistors as ammeters run cleanly.

- **The idle-power deck stopped idling after the comparator's resize.** `make block BENCH=idle_power CORNER=tt` ended with DIR at DOWN and FIRE rising, so two of its idle checks failed. The seek had set UP correctly at 2.25 us (the taps 1.64 mV apart, the comparator's offset there -0.06 mV), but at 6.586 us DIR fell to DOWN as DEC rose on a band sample, off any clock edge, and the channel fired from 7.25 us. With `bypass=0` DIR holds UP at tt, ss and ff and no fire falls in the window, so the change came from the simulator's skipped evaluation of a kit register, as in q1 at ff. The deck runs without bypass, at about the same cost, and meets its checks at all three corners.
- **The controller block deck fell behind the controller.** `benches/blocks/controller.sp` had no GEAR pins, and its kit cells ran at the default truncation error tolerance, which left the RTL's path (no flip by 6.2 us, and an end at 2/3 instead of 1/2). With GEAR wired to 1/2 and `trtol=1` the cells follow the RTL edge for edge. The deck now checks reset, the GEAR load when RET closes, the seek with both bands armed, DIR without a gear step, the first fire at 4.5 us, both flips and the parallel-only first fire at 1/3, and meets all nine checks at tt, ss and ff.
- **The ripple points at ratios 0 and 1 read a pull-in fire.** In the CI run of the first power-on clamp the ripple windows (6.5 to 13 us) held one fire at the points on ratio 0 and 1, and at most corners that fire was the last of the pull-in, at 6.5 us. At their largest headroom these ratios move 2.2 to 2.4 mV a fire, and at ff a sample half a cycle after a fire still sees the taps before they settle, so a burst can hold two fires; the idle between bursts then lasts 8 to 10 us. A window that holds no steady burst read 0 fires at tt with a trial start (row `ripple_fires`). The ripple points now run 17.5 us with their window from 7 us. With whole bursts in the window, ratio 0 at +0.24 VDD read 5.01 mV and +1.0 V at -50 uA (ratio 0 at ff) 5.15 mV at ff, both over 5 mV, while 1/2 and 1/4 at their headroom read 1.97 and 4.39 mV (`signoff sim ... ripple --corner ff`, extracted power stage). The headroom row now reads the two points it names, and the other four have their own row, `ripple_range`, listed as unmet. The deep trough that each window starts in is the pull-in's double fire, so a longer window or a start without it would tell the steady figure; neither fits the budget here.
- **A smaller start preset was tried for steadier windows.** OUT placed 1.5 mV out at the direction sample, less the load's drift until then (0.5 mV at 50 uA, 1.1 mV at 20 uA), shortened the pull-in: the +1.0 V point at -50 uA regulated from 4 us and the +1.5 V tracking point skipped 75 % of its cycles. The -1.5 V tracking point still fired in every free cycle through its window, because its ratio pulls in only 0.5 mV a fire, and at ff the ratio-1 ripple point read OUT 0.5 mV below REF as above it and ran away (the seek change in the controller notes). The presets stay at 2 mV.
- **A longer maximum time step saves no CPU time.** The ripple deck at 1/4 took 184 CPU-seconds with a 10 ns step and 187 with 5 ns, run side by side, and 141 with 20 ns; the accepted steps follow the switching events, not the limit. With a 10 ns step the delivered energy matched the 5 ns run to 0.01 % until the first comparator decision that fell the other way. The deck took 118 CPU-seconds (10 ns step) with about four cores busy, 170 (5 ns) in CI with five jobs, and 184 to 187 with eight cores busy, so the CPU-minutes of a sign-off depend on how many jobs share the machine.
- **A 200 us run at ff neither probes nor hunts.** `make long-run` holds 2/3 at +2.0 V and +50 uA and 1/3 at -2.0 V and -50 uA for 200 us at ff (co-simulated controller, extracted power stage), with 57 and 60 fires, none the wrong way, no flip and no ratio change; ripple per 20 us slice from 20 us on 2.5 to 4.3 mV and 2.8 to 4.2 mV (the first slice, from 4.5 us, holds the pull-in and reads 4.19 and 5.29 mV). The home ratio carries the load at both points, so the gear never leaves it and no probe runs; the probe itself is exercised by the settle bench and the controller testbench.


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
- **DIR changed once at ff in q1, 40 ns after a rising clock edge.** With a 5 ns maximum step and `bypass=1`, DIR went from UP to DOWN at 21.04 us inside a BAND_UP sample, when DEC settled, with OUT 0.4 mV above its target, and the next fire ran DOWN at 3/4 below OUT. DIR is a falling-edge register and the band is 9 mV, so the logic cannot make this change. The first delivery's q1 deck was rerun at ff on its own commit with the kit-cell controller, 24 us each: with a 5 ns step and `bypass=1` DIR changed again at 21.036 us (one direction flip, one wrong-way fire), with a 5 ns step and `bypass=0` and with a 1 ns step and `bypass=0` it never changed after the start, and all three runs took the same ratios at the same times (1/2, 2/3 at 5.75 us, 3/4 at 9.75 us). The change is therefore the simulator's bypass skipping the evaluation of a register's internal node, not the circuit. The channel benches keep `bypass=1`, which saves about 16 % and keeps the 15 us q2 run under 15 CPU-minutes, and every kit-cell bench carries rows that such an upset would fail (direction flips, wrong-way, back-to-back and off-ratio fires); none of them failed in the sign-off runs since.
- **A faster gear search overshot further.** The gear climbs one step every 4 us (three firing-side results in a row), so q1 reaches 3/4 only at 10 us. A search rule that stepped after every firing-side result from a start or a flip, until the first result on the other side, climbed one step every 2 us but passed the best ratio sooner: q1 reached 1 at 8.3 us, and after the negative-current kick q2, tran and the ratio-0 point all ran down to ratio 0, where a q2 plate went 0.78 V below VSS. The first fire at a new ratio starts from the old ratio's capacitor voltages and moves less than the fires after it, so one result per step judges the ratio too early. The change was taken back; the gear search is still open.
- **The gear overshoots after start-up and stays too strong through the window.** In q1 at tt the channel leaves reset at 1/2 in UP with OUT at +2.0 V, so its first fires pull OUT down about 5 mV before the gear reaches 3/4. The catch-up fires at 3/4 then leave DEC on the firing side three times in a row, and the gear steps on to 1, which moves about 3 mV a fire. In q2 the same happens in DOWN after the start-up kick (1/3, then 1/4). The weak-shift probe that would step back needs a 32-cycle window with at most 6 fires, which the start-up fires fill, so the gear returns only after the measuring window. Not fixed in this cut: ripple and efficiency at those points are read with the gear one or two steps too strong.
- **A plate swings up to 0.77 V beyond a rail in q2.** The excursion follows a ratio change: a capacitor that the previous ratio left floating carries a charge that does not suit the new topology, so the first phase of the new ratio drives one of its plates past a rail. The switch order inside a phase cannot prevent it. Not fixed.
- **The psr clean runs doubled the bench.** The added deviation was the difference of the peak errors of a run with and a run without ripple, two chaotic runs whose fires fall differently. It is now the amplitude of the output's component at the ripple frequency, from a least-squares fit of offset, slope, sine and cosine over a whole period, which needs only the run with ripple.
- **Supply rejection read 33 mV at ff.** The added deviation was taken from the largest distance between OUT - RET and REF - RET. The bench buffer moves REF with RET at once, while the REF pin follows through its 1 kohm source, so every fire that bounced the supply put a nanosecond spike of up to 36 mV on the target. The peak is now taken against the mean target over the window, which gives 0.2 to 2.5 mV.
- **Every run pulled in from discharged capacitors.** The first fire came 3.3 to 3.8 us into each run, from flying capacitors at 0 V and compensation-free taps that lagged OUT by 0.62 us, so the windows held the pull-in and the sign-off ran up to 17.5 us to get past it. Every channel bench except power-up now starts each plate at the potential that a settled whole fire of the analysis's ratio leaves (`python3 -m analysis.steady`), each sense-string node at its DC share, and OUT 1 mV past REF on the load side. A first try kept the load on from the start and placed OUT where the load would bring it 0.5 mV past REF at the seek sample. The tran point at tt then still pulled in from 2.4 mV for 6 us at the full fire rate, because the load kept drifting OUT through the cycles between the seek and the first whole fire (a stale sample, a band sample and, for a series ratio, the precondition fire), and 1/3 carries only 1.6 times the load. The cell's EMF now steps from the cell's own voltage to the loaded value at the first regulation sample, or a cycle later after a precondition, and the window opens there. With that start the tran point at ff settles to its 2.9 us fire period after one extra fire (`signoff sim ... tran --corner ff`, compensated taps, extracted power stage).
- **The REF pin sits below its source.** The REF string draws 0.46 uA at 1.3 V through the bench's 1 kohm source, so a start preset taken from the source value put OUT 0.4 mV further from the pin than intended. The start is now taken from the pin's value, with the drop of the nominal string (2.84 Mohm).
- **Sign-off took a steady error for a unit slip.** With the steady start the tran point at tt read 0.25 mV of mean error, under a hundredth of the 30 mV limit, and sign-off judged the figure as possibly printed without its unit prefix. The channel benches list their error figures in `as_printed`.
- **A window of 2.4 predicted periods held one whole period at ff.** The first whole fire of the tran point at ff (-2.0 V, -50 uA on 1/3) came with OUT 1.1 mV past REF, so a second fire followed three cycles later in the same burst, and the third burst start fell after the window. Runs then held three predicted periods after the first whole fire (three and a half since, see below).
- **The first whole fire of 3/4 moved a quarter of its charge.** The first plate starts took the series ratios from their parallel phase, so the precondition fire would move no charge. For 2/3 and 3/4 the parallel phase is phase 1, which also feeds OUT, so the first whole fire after the start delivered only its phase 2. The -1.0 V, +50 uA ripple point at ss then moved 0.3 mV on that fire against 1.2 mV later, and pulled in over a burst of four fires. A start now takes the state after phase 2 of a settled fire for every ratio: for 2/3 and 3/4 the parallel phase's VDD - V(OUT) on each capacitor less the one charge that the series stack passes to OUT.
- **The seek at ff read OUT 0.4 mV below REF as above it.** With the compensated taps and a 0.5 mV start, the 1/2 ripple point at ff (+1.25 V, +50 uA) took DOWN at its seek, never fired, and drifted 5 mV in its window, which then held no fire period. The seek compares with both bands armed, and its threshold at ff sits about 0.5 mV below the regulation threshold. Starts of 1.0 and 1.5 mV both set UP (a rerun of that point's deck, 11 us); 1.0 mV leaves the smaller pull-in, one fire, so the start is 1 mV.
- **The seek at ff also read OUT 1.1 mV above REF as below it, and the threshold moved for 10 us.** In the first clean-clone sign-off with the 1 mV start, the -2.0 V point at ff (RET on VDD) took UP at its seek and never fired, and most points held fewer than two whole periods in windows of three predicted periods. The start now puts OUT 3 mV out for the seek and has the cell drive it back to 0.3 mV from REF within 0.5 us after the seek, before the first regulation sample. Runs of `make tran` at ff then seek the right way, but the first fires still come as a burst: the -2.0 V point first fired with OUT 1.3 mV above REF and, 6 us later, at REF itself. The threshold moving over about 10 us matches the time constant of the compensated taps (the string's 630 kohm against 16 pF), through which the comparator's kick, which differs with its decision, sets a DC shift; this was not measured on its own. The measured fire periods also ran up to 1.4 times the analysis's, because a ratio at 1.5 times its load can fire twice in a row. Runs now hold three and a half predicted periods, and at least 8 us, after the first whole fire.
- **Pairs of fires read as bursts.** Counting a period from one burst start to the next (a burst being fires with no skipped sample between them) failed q1 at tt in a window of four predicted periods in a trial run: 2/3 carries about 1.5 times the load there, so it fires twice at the full rate and then pauses, and a window of 7 us held one such pair pattern after the start's burst. The figures now count fires at a middle ratio and bursts only at ratios 0 and 1, whose double fires the burst rule was made for, and a window without a skipped sample holds no period, so a pull-in that fires in every free cycle still fails.
- **Half the mismatch samples pulled in through their windows.** In the clean-clone sign-off of 2026-12-23 at commit 2a3647c, tracking samples 2, 4 and 6 at tt held no whole fire period in their +1.5 V window while 1, 3 and 5 regulated. A sample's comparator and divider mismatch move the OUT level at which its decision changes by up to about 12 mV at 3 sigma, against a start 3 mV past REF for the seek and 0.3 mV for the first sample, so a sample either read the wrong side at its seek or spent its window pulling in, and the cell's EMF, set for 20 uA at REF, drew up to 17 uA more or less at the sample's own level. Each tracking point now first runs a short search of the same sample: the same netlist under the same seed gives the same draws (checked on a transistor pair in two different decks), the controller is held in reset, the bench clocks the comparator, and a bench current steps OUT by halving steps from 12 mV towards each decision's side. The point's run then starts about the level found. Sample seed 10003, which found +2.79 and +3.54 mV, then read tracking errors of +3.41 and +3.64 mV with five and two whole fire periods (trial run on the CI build's netlist, extracted power stage).
- **The q1 run at ff ended 1 ns short of its window.** Its stop, rounded up to the nanosecond, was 15.325 us, which is not a whole number of the 2 ns steps that the stored table is resampled at, so the table ended at 15.324 us and the figures refused the window (clean-clone sign-off of 2026-12-23 at commit 2a3647c). The figures now accept a window that ends up to one resampling step after the run's last stored time and read it to that time; the same run then reads 69.7 % and 2.41 mV.
- **A mismatch sample's threshold kept moving after its search.** With its start about the searched level, the -1.5 V point of tracking sample 4 at tt fired at 4.0 and 8.5 us and then not again by 13.6 us, one whole period in its window: the level at which it fired rose by 0.6 mV over the window. Two causes, both in the start. The kit's resistor mismatch puts that sample's tap shares at 0.333423 and 0.333696 of their pins, not one third, so taps started at one third relax over some 20 us and move the threshold by about 1.1 mV at the output (the search with the real shares found +4.66 mV against +3.54 mV). And the comparator's kick moves both taps' common mode by about 3.4 mV over the first 20 us from a start at their DC share (`benches/blocks/tap_kick.sp`: +2.5 mV within the first samples, then about 0.6 mV below the share), which a mismatched comparator turns partly into threshold. In a mismatch sample each tracking point now reads its tap shares from an operating point of its own deck before the search, and starts its taps 3.15 mV plus 0.18 mV a volt below their share, which leaves a common-mode drift of 0.06 to 0.30 mV over 40 us at 1.8 V at the three corners (block bench; the other channel benches keep the start at the DC share, whose windows were sized with its drift, and were not rerun with this one). With both, sample 4's -1.5 V point read 4.62 mV of error with three whole fire periods, and samples 6 and 7 regulated at both points with three whole periods each (trial runs in plain ngspice on the CI build's netlist, extracted power stage). A plain ngspice run of a sample's header draws other mismatch than sign-off's run of the same seed (sample 4 searched +3.54 mV in the plain run and -3.21 mV under sign-off), so these trials are other samples than sign-off's; within either, a sample's operating point, search and run draw alike, as sign-off's own sample 4 shows, whose first fires came at its searched level and then moved by 1.3 mV as its taps relaxed (clean-clone sign-off at commit 387d947, before the shares were read). An operating point and the search in one ngspice process are not possible: the Icarus image cannot run a second analysis.
- **The no-load run held no idle stretch after its last whole fire.** With the pull to 0.3 mV from REF, the cell's own pull, which is all the load there is at no load, brought OUT to the threshold only at 7.5 us, and the window to 9 us held 1.5 us after that fire against the 2.5 us of idle that the power figure reads (clean-clone sign-off at commit 387d947; every noload row gave no value). Pulled to 1.5 mV below REF, the run fired at 4.5, 5.5 and 6.5 us, each fire moving only about 0.4 mV with no load; to 1.0 mV, at 4.5 and 5.5 us (trial runs of the sign-off deck on the CI build's netlist, to 9 us). The noload start is now 1.0 mV below REF and its run and window end at 10 us. A trial with the taps started at the kick's level and the 0.3 mV pull fired the wrong way three times from 6.5 us on, with OUT falling 4.5 mV a fire; its cause was not looked into, and the noload bench keeps the taps at their DC share.
- **Windows sized from the predicted period ran up to twice as long as they needed.** The runs held three and a half predicted periods after the first fire, and at least 8 us, because the measured periods ran up to 1.4 times the analysis's and the threshold drifted over the first 10 us. Read back from the tables of the clean-clone sign-off of commit 58863e0, the third period start of every point came after 6.8 to 26.8 us, against stops of 12.3 to 53.8 us, so about 140 of the 378 CPU-minutes of the sized runs were spent after the figures had what they need. Each sized run now breaks at every rising PH1 (`benches/fires.ctl`, ngspice's `stop when` and `resume`) and ends 0.75 us after its window holds three period starts by rules that count no more than the figures do, with the taps started at the kick's level so that no drift has to be waited out. The first version took the loop as idle from any gap of three cycles, the gap back to the last fire before the window included, and stopped q1 at ff at 7.25 us on fires every other cycle with no skipped sample in the window, which the figures refused (`signoff sim ... q1 --corner ff`). The idle gap must now lie between two fires of the window and span four cycles, since three can hold a band sample and no skipped one. Replayed on the stored tables of the clean-clone sign-offs of commits 387d947 and 58863e0, the rules stopped 134 points before their old stop, and the figures found two or more whole periods in every one. The cap stays at the old length. ngspice's `linearize` pads the stored table to the transient line's stop time with zeros, so the runner cuts the table at the run's end. A resumed run is not bit for bit the uninterrupted one: the tracking point at +1.5 V at tt, run both ways in plain ngspice on the CI build's netlist, agreed to 0.3 uV at 4 us and then fired its third fire one cycle later (6.5 against 6.0 us), which is the comparator deciding on a sub-microvolt difference at its threshold, as between any two simulator settings. `signoff sim` at one corner each: compliance at tt 714 CPU-seconds (was 1,221), psr at ss 811 (1,071), q2 at ss 598 (746), tracking at ff 406 (616), every point with exactly two whole periods and its rows met. In the clean-clone sign-off of commit 6851782 these runs simulated 891 us against 1,391 us, every point held two to four whole periods, and every row that was met before stayed met; the CPU time fell only from 444.1 to 419.8 minutes with settle's two new corners (73.7 minutes for settle in all), because the same decks cost more per microsecond in that run (pol_change, unchanged, 9.3 CPU-minutes against 6.0).
- **trtol does nothing in a co-simulated run.** The tracking point at +1.5 V at tt ran to 9 us with trtol 1, 3 and 7 and gave the same time points, the same fires and 124 to 127 CPU-seconds, because ngspice with XSPICE code models in the circuit (the controller's bridges and d_cosim) overrides it. The benches keep trtol=1 for the runs with the controller as kit cells.
- **A start 12 mV on the wrong side needs more than the settle run's 14 us to come back.** With OUT 12 mV above REF at -0.24 VDD and +50 uA on ratio 1 at ss, the channel took DOWN at 5 us, changed to 3/4, and brought OUT back at about 0.8 mV/us, so the last 6 us of the run read a mean error of 8.1 mV, inside the 30 mV band of the settle rows but not yet at REF (`signoff sim ... settle --corner ss`, trial copy of the tree). Its largest error, 12.4 mV, came from the start itself plus one fire at the new ratio, so the new row holds that point to 15 mV. At ss the UP point's error reached -31.4 mV before the search left the host's weak ratio, and the DOWN point's 1/4 lifted a plate 37.7 mV past VDD + 0.3 V (row settle_plates, pending as at tt).
