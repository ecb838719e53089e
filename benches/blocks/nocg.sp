* NOCG phase timing

* Supply
vsup vdd 0 {vdd}

* Clock and FIRE from the level shifter, through 2 kohm with 2 ns edges
* FIRE moves in the middle of the low half, away from both clock edges, so that no phase figure
* depends on the capture. The capture has its own FIRE path below.
* The clock stops in the capture sweep's runs (sweep=1), which read only the second NOCG.
.param sweep=0
vclk clk_src 0 pulse(0 {vdd*(1 - sweep)} 250n 2n 2n 248n 500n)
rclk clk_src clk_hv 2k
vfire fire_src 0 pwl(0 0 1.125u 0 1.127u {vdd} 2.125u {vdd} 2.127u 0 3.125u 0 3.127u {vdd} 3.625u {vdd} 3.627u 0)
rfire fire_src fire_hv 2k

* NOCG on its own supply to measure its charge
vnocg vdd_nocg 0 {vdd}
xdut vdd_nocg 0 clk_hv fire_hv ph1 ph1d ph2 ph2d nocg

* Loads: six rail drivers on PH1 and PH2, eight OUT and link drivers on PH1D and PH2D
xl1 vdd 0 ph1 ph2 vdd vdd g1 g1b gate_driver
xl2 vdd 0 ph1 ph2 vdd vdd g2 g2b gate_driver
xl3 vdd 0 ph1 ph2 vdd vdd g3 g3b gate_driver
xl4 vdd 0 ph1 ph2 vdd vdd g4 g4b gate_driver
xl5 vdd 0 ph1 ph2 vdd vdd g5 g5b gate_driver
xl6 vdd 0 ph1 ph2 vdd vdd g6 g6b gate_driver
xl7 vdd 0 ph1d ph2d vdd vdd g7 g7b gate_driver
xl8 vdd 0 ph1d ph2d vdd vdd g8 g8b gate_driver
xl9 vdd 0 ph1d ph2d vdd vdd g9 g9b gate_driver
xl10 vdd 0 ph1d ph2d vdd vdd g10 g10b gate_driver
xl11 vdd 0 ph1d ph2d vdd vdd g11 g11b gate_driver
xl12 vdd 0 ph1d ph2d vdd vdd g12 g12b gate_driver
xl13 vdd 0 ph1d ph2d vdd vdd g13 g13b gate_driver
xl14 vdd 0 ph1d ph2d vdd vdd g14 g14b gate_driver

* FIRE as the channel makes it: clock buffer, falling-edge register and a level shifter each
* The register's clock is a copy of CLK moved by shift, so FIRE keeps the register's own delay.
.param shift=0
vlogic vddl 0 {vddl}
vclk_pin clk_pin_src 0 pulse(0 {vddl} 250n 2n 2n 248n 500n)
rclk_pin clk_pin_src clk_pin 100
vclk_reg clk_reg_src 0 pulse(0 {vddl} {750n + shift} 2n 2n 248n 500n)
rclk_reg clk_reg_src clk_reg 100
xbuf clk_reg 0 0 vddl vddl clk_buffered sky130_fd_sc_hd__clkbuf_4
cbank clk_buffered 0 80f $ clock pins of the controller's other 37 registers
vreset reset_n 0 pwl(0 0 100n 0 102n {vddl})
vdata data 0 pwl(0 0 {0.75u + shift} 0 {0.752u + shift} {vddl} {1.25u + shift} {vddl} {1.252u + shift} 0)
xreg clk_buffered data reset_n 0 0 vddl vddl fire_pin sky130_fd_sc_hd__dfrtn_1
cfire fire_pin 0 10f $ the controller's own gates on FIRE
xls_clk vddl vdd 0 clk_pin clk_hv_cap clk_hv_cap_b level_shifter
xls_fire vddl vdd 0 fire_pin fire_hv_cap fire_hv_cap_b level_shifter

* Second NOCG behind the shifters, one fire captured at 1.25 us
* One driver on each phase pair is enough, because the loads do not feed back into the capture.
xcap vdd 0 clk_hv_cap fire_hv_cap ph1c ph1dc ph2c ph2dc nocg
xc1 vdd 0 ph1c ph2c vdd vdd c1 c1b gate_driver
xc2 vdd 0 ph1dc ph2dc vdd vdd c2 c2b gate_driver

* Start every node at 0 V, as at power-up, so the bench checks that no phase follows the first edge
.ic v(ph1)=0 v(ph2)=0 v(ph1d)=0 v(ph2d)=0 v(ph1c)=0 v(ph2c)=0 v(ph1dc)=0 v(ph2dc)=0

.control
set num_threads=1

* Search state of the capture sweep, made before the first run so that it outlives each run's plot
let base = -1
let side = -1
let reach = 0.25n
let inside = 0
let outside = 0
let runs = 0
let searching = 1
let shift_now = 0
let fire_on_zero = 0
let fire_off_zero = 0
let edge_early = 0
let edge_late = 0
let setup_ns = 0
let hold_ns = 0
let fire_rise_offset_ns = 0
let fire_fall_offset_ns = 0
let shifter_skew_ns = 0
let guard_fall_ns = 0
let guard_rise_ns = 0
save ph1 ph1d ph2 ph2d clk_hv fire_hv vdd vnocg#branch ph1c ph2c clk_hv_cap fire_hv_cap
save xcap.slave_on xcap.slave_on_b xcap.master_on xcap.master_on_b
tran 0.2n 4.3u uic
let half = v(vdd)[0]/2
* Fired periods start at 1.25 us (then 1.75 us back to back) and at 3.25 us; 0.25, 0.75, 2.25, 2.75 and 3.75 us are idle
meas tran t_ph1_on when v(ph1)=$&half rise=1 td=1.2u
meas tran t_ph1_off when v(ph1)=$&half fall=1 td=1.2u
meas tran t_ph2_on when v(ph2)=$&half rise=1 td=1.2u
meas tran t_ph2_off when v(ph2)=$&half fall=1 td=1.2u
meas tran t_ph1_on2 when v(ph1)=$&half rise=2 td=1.2u
meas tran t_ph1d_on when v(ph1d)=$&half rise=1 td=1.2u
meas tran t_ph1d_off when v(ph1d)=$&half fall=1 td=1.2u
meas tran t_ph2d_on when v(ph2d)=$&half rise=1 td=1.2u
meas tran t_ph2d_off when v(ph2d)=$&half fall=1 td=1.2u
meas tran t_ph1_off2 when v(ph1)=$&half fall=2 td=1.2u
meas tran t_ph2_on2 when v(ph2)=$&half rise=2 td=1.2u
meas tran t_ph2_off2 when v(ph2)=$&half fall=2 td=1.2u
meas tran t_ph1_on3 when v(ph1)=$&half rise=3 td=1.2u
meas tran q_fired integ vnocg#branch from=3.2u to=4.2u
meas tran q_idle integ vnocg#branch from=2.4u to=2.9u
meas tran q_after integ vnocg#branch from=2.2u to=2.7u
meas tran powerup_ph1 max v(ph1) from=0.26u to=1.24u
meas tran powerup_ph2 max v(ph2) from=0.26u to=1.24u
meas tran powerup_ph1d max v(ph1d) from=0.26u to=1.24u
meas tran powerup_ph2d max v(ph2d) from=0.26u to=1.24u
meas tran idle_ph1 max v(ph1) from=2.3u to=3.24u
meas tran idle_ph2 max v(ph2) from=2.3u to=3.24u
meas tran idle_ph1d max v(ph1d) from=2.3u to=3.24u
meas tran idle_ph2d max v(ph2d) from=2.3u to=3.24u
let dead_12 = (t_ph2_on - t_ph1_off)*1e9
let dead_21 = (t_ph1_on2 - t_ph2_off)*1e9
let ph1_width = (t_ph1_off - t_ph1_on)*1e9
let ph2_width = (t_ph2_off - t_ph2_on)*1e9
let nest_on_1 = (t_ph1d_on - t_ph1_on)*1e9
let nest_off_1 = (t_ph1_off - t_ph1d_off)*1e9
let nest_on_2 = (t_ph2d_on - t_ph2_on)*1e9
let nest_off_2 = (t_ph2_off - t_ph2d_off)*1e9
let ph1d_width = (t_ph1d_off - t_ph1d_on)*1e9
let ph2d_width = (t_ph2d_off - t_ph2d_on)*1e9
let idle_phase_max = max(max(idle_ph1, idle_ph2), max(idle_ph1d, idle_ph2d))
let powerup_phase_max = max(max(powerup_ph1, powerup_ph2), max(powerup_ph1d, powerup_ph2d))
* Take the fired cycle from a window of one fired and one idle period
let nocg_fire_charge_pc = (q_idle - q_fired)*1e12
let nocg_idle_charge_pc = -q_idle*1e12
let nocg_after_fire_charge_pc = -q_after*1e12
let ph1_delay = (t_ph1_on - 1.251u)*1e9
* Check that every edge was found where it belongs
let ok = (t_ph1_on gt 1.25u) & (t_ph1_on lt 1.3u) & (t_ph2_on gt 1.5u) & (t_ph2_on lt 1.6u) & (t_ph1_on2 gt 1.75u) & (t_ph1_on2 lt 1.85u) & (t_ph1_on3 gt 3.25u) & (t_ph1_on3 lt 3.3u) & (idle_phase_max lt 0.3) & (powerup_phase_max lt 0.3)
print dead_12 dead_21 ph1_width ph2_width ph1d_width ph2d_width nest_on_1 nest_off_1 nest_on_2 nest_off_2 ph1_delay idle_phase_max powerup_phase_max nocg_fire_charge_pc nocg_idle_charge_pc nocg_after_fire_charge_pc
echo "phase_checks_ok = $&ok"
if ok = 0
  echo "nocg: an edge is missing or a phase appeared in an idle cycle or after power-up"
  quit 1
end

* Capture of the FIRE path, at its own delay first
* Each later run moves FIRE by shift, out from zero in steps that start at 0.25 ns until the capture
* changes, then halves the step. Near zero the steps are fine enough to find the open window of a
* flip-flop whose latches overlap.
* The edges are counted from 0.4 us, after the power-up edges.
while searching gt 0
  if runs gt 0
    let shift_now = side*(inside + outside)/2
    if outside eq 0
      let shift_now = side*reach
    end
    alterparam shift=$&shift_now
    alterparam sweep=1
    reset

    * A kit register can drop a clock edge at a 1 ns step unless trtol is 1
    option trtol=1
    save vdd ph1c ph2c clk_hv_cap fire_hv_cap
    tran 0.2n 2.05u 0 1n uic
  else
    let shift_now = 0
  end
  let runs = runs + 1

  * Count the edges of each phase and of FIRE_HV
  let swing = v(vdd)[0]/2
  let points = length(time)
  let last = points - 1
  let prior = points - 2
  let stamp = time[1,$&last]
  let later = stamp gt 0.4u
  let level = v(ph1c) gt swing
  let rises = level[1,$&last]*(1 - level[0,$&prior])*later
  let falls = level[0,$&prior]*(1 - level[1,$&last])*later
  let ph1_rises = length(rises)*mean(rises)
  let ph1_falls = length(falls)*mean(falls)
  let ph1_on = vecmax(stamp*rises)
  let ph1_off = vecmax(stamp*falls)
  let level = v(ph2c) gt swing
  let rises = level[1,$&last]*(1 - level[0,$&prior])*later
  let falls = level[0,$&prior]*(1 - level[1,$&last])*later
  let ph2_rises = length(rises)*mean(rises)
  let ph2_falls = length(falls)*mean(falls)
  let ph2_on = vecmax(stamp*rises)
  let ph2_off = vecmax(stamp*falls)
  let level = v(fire_hv_cap) gt swing
  let rises = level[1,$&last]*(1 - level[0,$&prior])*later
  let falls = level[0,$&prior]*(1 - level[1,$&last])*later
  let fire_rises = length(rises)*mean(rises)
  let fire_falls = length(falls)*mean(falls)
  if runs eq 1
    let fire_on_zero = vecmax(stamp*rises)
    let fire_off_zero = vecmax(stamp*falls)
  end
  let fire_moved = max(abs(vecmax(stamp*rises) - fire_on_zero - shift_now), abs(vecmax(stamp*falls) - fire_off_zero - shift_now))
  if abs(fire_rises - 1) gt 0.5 or abs(fire_falls - 1) gt 0.5 or fire_moved gt 1n
    echo "nocg: the FIRE register gave $&fire_rises rising and $&fire_falls falling edges, not moved by shift $&shift_now"
    quit 1
  end

  * Clock edges around the fired period
  let clk_rise_fired = 0
  let clk_fall_fired = 0
  let clk_rise_after = 0
  meas tran clk_rise_fired when v(clk_hv_cap)=$&swing rise=1 td=1.2u
  meas tran clk_fall_fired when v(clk_hv_cap)=$&swing fall=1 td=1.4u
  meas tran clk_rise_after when v(clk_hv_cap)=$&swing rise=1 td=1.7u
  if clk_rise_fired eq 0 or clk_fall_fired eq 0 or clk_rise_after eq 0
    echo "nocg: a clock edge of the fired period is missing"
    quit 1
  end
  let captured = (abs(ph1_rises - 1) lt 0.5) & (abs(ph1_falls - 1) lt 0.5) & (abs(ph2_rises - 1) lt 0.5) & (abs(ph2_falls - 1) lt 0.5)
  let captured = captured & (ph1_on gt clk_rise_fired) & (ph1_on lt clk_fall_fired)
  let captured = captured & (ph1_off gt clk_fall_fired) & (ph1_off lt clk_fall_fired + 60n)
  let captured = captured & (ph2_on gt clk_fall_fired) & (ph2_on lt clk_rise_after)
  let captured = captured & (ph2_off gt clk_rise_after) & (ph2_off lt clk_rise_after + 60n)
  let shift_ns = shift_now*1e9
  echo "nocg: shift $&shift_ns ns, captured $&captured"

  * Step out until the result differs from zero shift, then bisect
  if runs eq 1
    let base = captured
  else
    if captured eq base
      if outside eq 0
        let inside = reach
        let reach = 2*reach
        if reach gt 4n
          let reach = 2*reach
        end
      else
        let inside = (inside + outside)/2
      end
    else
      if outside eq 0
        let outside = reach
      else
        let outside = (inside + outside)/2
      end
    end
    if reach gt 400n
      echo "nocg: the capture did not change within 400 ns of shift"
      quit 1
    end
    if outside gt 0 and (outside - inside lt 0.3n or (outside gt 100n and outside - inside lt 2n))
      if side lt 0
        let edge_early = -(inside + outside)/2
        let side = 1
        let reach = 0.25n
        let inside = 0
        let outside = 0
      else
        let edge_late = (inside + outside)/2
        let searching = 0
      end
    end
  end

  * Timing of FIRE_HV at zero shift
  if runs eq 1
    meas tran clk_rise_before when v(clk_hv_cap)=$&swing rise=1 td=0.7u
    meas tran clk_fall_before when v(clk_hv_cap)=$&swing fall=1 td=0.9u
    meas tran fire_rise when v(fire_hv_cap)=$&swing rise=1 td=0.4u
    meas tran fire_fall when v(fire_hv_cap)=$&swing fall=1 td=0.4u
    let setup_ns = 1e9*min(clk_rise_fired - fire_rise, clk_rise_after - fire_fall)
    let hold_ns = 1e9*min(fire_rise - clk_rise_before, fire_fall - clk_rise_fired)
    let fire_rise_offset_ns = 1e9*(fire_rise - clk_fall_before)
    let fire_fall_offset_ns = 1e9*(fire_fall - clk_fall_fired)
    let shifter_skew_ns = max(abs(fire_rise_offset_ns), abs(fire_fall_offset_ns))

    * Guard between the latches at both clock edges
    meas tran slave_shut when v(xcap.slave_on)=$&swing fall=1 td=1.4u
    meas tran slave_shut_b when v(xcap.slave_on_b)=$&swing rise=1 td=1.4u
    meas tran master_open when v(xcap.master_on)=$&swing rise=1 td=1.4u
    meas tran master_open_b when v(xcap.master_on_b)=$&swing fall=1 td=1.4u
    meas tran master_shut when v(xcap.master_on)=$&swing fall=1 td=1.2u
    meas tran master_shut_b when v(xcap.master_on_b)=$&swing rise=1 td=1.2u
    meas tran slave_open when v(xcap.slave_on)=$&swing rise=1 td=1.2u
    meas tran slave_open_b when v(xcap.slave_on_b)=$&swing fall=1 td=1.2u
    let guard_fall_ns = 1e9*(min(master_open, master_open_b) - max(slave_shut, slave_shut_b))
    let guard_rise_ns = 1e9*(min(slave_open, slave_open_b) - max(master_shut, master_shut_b))
    if base eq 0
      echo "nocg: the FIRE path at its own delay did not give one phase 1 and one phase 2"
    end
  end
  destroy all
end

* The margin is negative when the FIRE path's own delay already fails
let earliest_shift_ns = edge_early*1e9
let latest_shift_ns = edge_late*1e9
let capture_margin_ns = min(-earliest_shift_ns, latest_shift_ns)
if base eq 0
  let capture_margin_ns = -capture_margin_ns
end
print shifter_skew_ns fire_rise_offset_ns fire_fall_offset_ns guard_fall_ns guard_rise_ns earliest_shift_ns latest_shift_ns capture_margin_ns setup_ns hold_ns runs
let capture_ok = (base eq 1) & (guard_fall_ns gt shifter_skew_ns) & (guard_rise_ns gt 0) & (setup_ns gt 200) & (hold_ns gt 200)
echo "capture_checks_ok = $&capture_ok"
if capture_ok eq 0
  echo "nocg: the FIRE path fails at its own delay, or a latch guard or the setup or hold of FIRE_HV is short"
  quit 1
end
.endc
.end
