* NOCG phase timing

* Supply
vsup vdd 0 {vdd}

* Clock and FIRE from the level shifter, through 2 kohm with 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clk_src clk_hv 2k
vfire fire_src 0 pwl(0 0 0.75u 0 0.752u {vdd} 1.75u {vdd} 1.752u 0 2.75u 0 2.752u {vdd} 3.25u {vdd} 3.252u 0)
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

* Start every node at 0 V, as at power-up, so the bench checks that no phase follows the first edge
.ic v(ph1)=0 v(ph2)=0 v(ph1d)=0 v(ph2d)=0

.control
set num_threads=1
save ph1 ph1d ph2 ph2d clk_hv fire_hv vdd vnocg#branch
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
.endc
.end
