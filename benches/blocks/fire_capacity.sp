* Power stage capacity at the 2.0 V and compliance points
.param code=3 vfrac=0 vabs=1.1
.param vout = {vfrac*vdd + vabs}

* Enables per ratio code
.param e1_1 = {(code == 1 || code == 2 || code == 3 || code == 4 || code == 5) ? 1 : 0}
.param e2_1 = {(code == 6) ? 1 : 0}
.param e1_2 = {(code == 4 || code == 5) ? 1 : 0}
.param e2_2 = {0}
.param e1_3 = {(code == 5) ? 1 : 0}
.param e2_3 = {0}
.param e1_4 = {0}
.param e2_4 = {(code == 0 || code == 1 || code == 2 || code == 3) ? 1 : 0}
.param e1_5 = {0}
.param e2_5 = {(code == 1 || code == 2 || code == 4) ? 1 : 0}
.param e1_6 = {0}
.param e2_6 = {(code == 1 || code == 5) ? 1 : 0}
.param e1_7 = {0}
.param e2_7 = {(code == 1 || code == 2 || code == 3 || code == 4 || code == 5 || code == 6) ? 1 : 0}
.param e1_8 = {(code == 3 || code == 4 || code == 5) ? 1 : 0}
.param e2_8 = {(code == 0) ? 1 : 0}
.param e1_9 = {0}
.param e2_9 = {(code == 1 || code == 2) ? 1 : 0}
.param e1_10 = {(code == 2 || code == 4 || code == 5) ? 1 : 0}
.param e2_10 = {0}
.param e1_11 = {0}
.param e2_11 = {(code == 1) ? 1 : 0}
.param e1_12 = {(code == 1 || code == 5) ? 1 : 0}
.param e2_12 = {0}
.param e1_13 = {(code == 1 || code == 2) ? 1 : 0}
.param e2_13 = {(code == 4 || code == 5) ? 1 : 0}
.param e1_14 = {(code == 1) ? 1 : 0}
.param e2_14 = {(code == 5) ? 1 : 0}

* Flying capacitor state left by phase 2 of the same ratio
.param vc = {code == 4 ? vout/2 : code == 5 ? vout/3 : vout}
.param t1 = {code >= 1 && code <= 5 ? vout : 0}
.param b1 = {code == 4 ? vc : code == 5 ? 2*vc : 0}
.param t2 = {code == 1 || code == 2 ? vout : code == 4 ? vc : code == 5 ? 2*vc : 0}
.param b2 = {code == 5 ? vc : 0}
.param t3 = {code == 1 ? vout : code == 5 ? vc : 0}

* Supplies: power stage, drivers, NOCG
vps vdd_ps 0 {vdd}
vdrv vdd 0 {vdd}
vnocg vdd_nocg 0 {vdd}

* Clock from its level shifter, 2 MHz, through 2 kohm with 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_src clk_hv 2k

* FIRE set on CLK falling, four fires every other cycle
vfire fire_src 0 pwl(0 0 1.505u 0 1.507u {vdd} 2.005u {vdd} 2.007u 0 2.505u 0 2.507u {vdd} 3.005u {vdd} 3.007u 0 3.505u 0 3.507u {vdd} 4.005u {vdd} 4.007u 0 4.505u 0 4.507u {vdd} 5.005u {vdd} 5.007u 0)
rfire fire_src fire_hv 2k

* Enables at VDD level, raised after start-up like a controller leaving reset
ve1_1 e1src_1 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_1})
re1_1 e1src_1 e1h_1 2k
ve2_1 e2src_1 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_1})
re2_1 e2src_1 e2h_1 2k
ve1_2 e1src_2 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_2})
re1_2 e1src_2 e1h_2 2k
ve2_2 e2src_2 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_2})
re2_2 e2src_2 e2h_2 2k
ve1_3 e1src_3 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_3})
re1_3 e1src_3 e1h_3 2k
ve2_3 e2src_3 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_3})
re2_3 e2src_3 e2h_3 2k
ve1_4 e1src_4 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_4})
re1_4 e1src_4 e1h_4 2k
ve2_4 e2src_4 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_4})
re2_4 e2src_4 e2h_4 2k
ve1_5 e1src_5 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_5})
re1_5 e1src_5 e1h_5 2k
ve2_5 e2src_5 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_5})
re2_5 e2src_5 e2h_5 2k
ve1_6 e1src_6 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_6})
re1_6 e1src_6 e1h_6 2k
ve2_6 e2src_6 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_6})
re2_6 e2src_6 e2h_6 2k
ve1_7 e1src_7 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_7})
re1_7 e1src_7 e1h_7 2k
ve2_7 e2src_7 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_7})
re2_7 e2src_7 e2h_7 2k
ve1_8 e1src_8 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_8})
re1_8 e1src_8 e1h_8 2k
ve2_8 e2src_8 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_8})
re2_8 e2src_8 e2h_8 2k
ve1_9 e1src_9 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_9})
re1_9 e1src_9 e1h_9 2k
ve2_9 e2src_9 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_9})
re2_9 e2src_9 e2h_9 2k
ve1_10 e1src_10 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_10})
re1_10 e1src_10 e1h_10 2k
ve2_10 e2src_10 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_10})
re2_10 e2src_10 e2h_10 2k
ve1_11 e1src_11 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_11})
re1_11 e1src_11 e1h_11 2k
ve2_11 e2src_11 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_11})
re2_11 e2src_11 e2h_11 2k
ve1_12 e1src_12 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_12})
re1_12 e1src_12 e1h_12 2k
ve2_12 e2src_12 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_12})
re2_12 e2src_12 e2h_12 2k
ve1_13 e1src_13 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_13})
re1_13 e1src_13 e1h_13 2k
ve2_13 e2src_13 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_13})
re2_13 e2src_13 e2h_13 2k
ve1_14 e1src_14 0 pwl(0 0 0.1u 0 0.105u {vdd*e1_14})
re1_14 e1src_14 e1h_14 2k
ve2_14 e2src_14 0 pwl(0 0 0.1u 0 0.105u {vdd*e2_14})
re2_14 e2src_14 e2h_14 2k

* Return switch enables: RET to VSS
vretn retn_src 0 pwl(0 0 0.1u 0 0.105u {vdd})
rretn retn_src retn_hv 2k
vretp retp_src 0 0
rretp retp_src retp_hv 2k

xnocg vdd_nocg 0 clk_hv fire_hv ph1 ph1d ph2 ph2d nocg

* Drivers as in the channel
xdrv1 vdd 0 ph1 ph2 e1h_1 e2h_1 g1 g1b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv2 vdd 0 ph1 ph2 e1h_2 e2h_2 g2 g2b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv3 vdd 0 ph1 ph2 e1h_3 e2h_3 g3 g3b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv4 vdd 0 ph1 ph2 e1h_4 e2h_4 g4 g4b gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv5 vdd 0 ph1 ph2 e1h_5 e2h_5 g5 g5b gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv6 vdd 0 ph1 ph2 e1h_6 e2h_6 g6 g6b gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv7 vdd 0 ph1d ph2d e1h_7 e2h_7 g7 g7b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv8 vdd 0 ph1d ph2d e1h_8 e2h_8 g8 g8b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv9 vdd 0 ph1d ph2d e1h_9 e2h_9 g9 g9b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv10 vdd 0 ph1d ph2d e1h_10 e2h_10 g10 g10b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv11 vdd 0 ph1d ph2d e1h_11 e2h_11 g11 g11b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv12 vdd 0 ph1d ph2d e1h_12 e2h_12 g12 g12b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv13 vdd 0 ph1d ph2d e1h_13 e2h_13 g13 g13b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv14 vdd 0 ph1d ph2d e1h_14 e2h_14 g14 g14b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv_retn vdd 0 vdd vdd retn_hv retn_hv retn retn_b gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=8 wpg=16
xdrv_retp vdd 0 vdd vdd retp_hv retp_hv retp retpb gate_driver wn=1 wp=2 wnb=8 wpb=16 wng=1 wpg=1

xps vdd_ps 0 out ret g1b g2b g3b g4 g5 g6 g7 g7b g8 g8b g9 g9b g10 g10b g11 g11b g12 g12b g13 g13b g14 g14b retn retpb power_stage

* Output capacitor with its ESR, current sensed on the OUT side
vsense out out_sense 0
resr out_sense out_cap 20m
cout out_cap ret 100n

.ic v(out)={vout} v(out_sense)={vout} v(out_cap)={vout} v(ret)=0
+ v(xps.t1)={t1} v(xps.b1)={b1} v(xps.t2)={t2} v(xps.b2)={b2} v(xps.t3)={t3} v(xps.b3)=0
+ v(xnocg.fire)=0 v(xnocg.master)=0 v(ph1)=0 v(ph2)=0 v(ph1d)=0 v(ph2d)=0

.control
set num_threads=1
let failed = 0
let worst_charge = 0
let plate_max = 0
let plate_min = 0

* Ratio 3/4 firing up from 2.0 V
alterparam code=5
alterparam vfrac=0
alterparam vabs=2.0
reset
save ph1 ph2d g1b g7 g7b out ret xps.t1 xps.b1 xps.t2 xps.b2 xps.t3 xps.b3 vsense#branch vps#branch vdrv#branch vnocg#branch vdd
tran 0.5n 5.7u uic
let vsup = v(vdd)[0]
meas tran q0 integ vsense#branch from=1.7u to=2.7u
meas tran q1 integ vsense#branch from=2.7u to=3.7u
meas tran q2 integ vsense#branch from=3.7u to=4.7u
meas tran q3 integ vsense#branch from=4.7u to=5.7u
meas tran q_ps integ vps#branch from=4.7u to=5.7u
meas tran q_drv integ vdrv#branch from=4.7u to=5.7u
meas tran q_idle integ vdrv#branch from=0.7u to=1.7u
meas tran q_nocg integ vnocg#branch from=4.7u to=5.7u
meas tran q_nocg_idle integ vnocg#branch from=0.7u to=1.7u
meas tran max_t1 max v(xps.t1) from=1.7u to=5.7u
meas tran min_t1 min v(xps.t1) from=1.7u to=5.7u
meas tran max_b1 max v(xps.b1) from=1.7u to=5.7u
meas tran min_b1 min v(xps.b1) from=1.7u to=5.7u
meas tran max_t2 max v(xps.t2) from=1.7u to=5.7u
meas tran min_t2 min v(xps.t2) from=1.7u to=5.7u
meas tran max_b2 max v(xps.b2) from=1.7u to=5.7u
meas tran min_b2 min v(xps.b2) from=1.7u to=5.7u
meas tran max_t3 max v(xps.t3) from=1.7u to=5.7u
meas tran min_t3 min v(xps.t3) from=1.7u to=5.7u
meas tran max_b3 max v(xps.b3) from=1.7u to=5.7u
meas tran min_b3 min v(xps.b3) from=1.7u to=5.7u
let top = max(max(max(max_t1, max_b1), max(max_t2, max_b2)), max(max_t3, max_b3))
let bottom = min(min(min(min_t1, min_b1), min(min_t2, min_b2)), min(min_t3, min_b3))
let first = abs(q0)*1e12
let last = abs(q3)*1e12
let largest = max(max(abs(q0), abs(q1)), max(abs(q2), abs(q3)))*1e12
let supply = -q_ps*1e12
let gate = -(q_drv - q_idle)*1e12
let nocg = -(q_nocg - q_nocg_idle)*1e12
* Driver delay with the real switch load, rail PMOS S1 and OUT switch S7
let half = vsup/2
meas tran t_ph1 when v(ph1)=$&half rise=1 td=1.7u
meas tran t_g1b when v(g1b)=$&half fall=1 td=1.7u
meas tran t_ph2d when v(ph2d)=$&half rise=1 td=1.7u
meas tran t_g7 when v(g7)=$&half rise=1 td=1.7u
meas tran t_g7b when v(g7b)=$&half fall=1 td=1.7u
let driver_delay_rail_ns = (t_g1b - t_ph1)*1e9
let driver_delay_out_ns = max(t_g7 - t_ph2d, t_g7b - t_ph2d)*1e9
print driver_delay_rail_ns driver_delay_out_ns
if driver_delay_rail_ns gt 15
  echo "fire_capacity: rail driver slower than 15 ns"
end
let capacity_3_4_at_2v0_charge_first_pc = first
let capacity_3_4_at_2v0_charge_last_pc = last
let capacity_3_4_at_2v0_charge_max_pc = largest
let capacity_3_4_at_2v0_plate_max_v = top
let capacity_3_4_at_2v0_plate_min_v = bottom
let capacity_3_4_at_2v0_plate_above_vdd_v = top - vsup
let capacity_3_4_at_2v0_stage_supply_pc = supply
let capacity_3_4_at_2v0_driver_charge_pc = gate
let capacity_3_4_at_2v0_nocg_charge_pc = nocg
print capacity_3_4_at_2v0_charge_first_pc capacity_3_4_at_2v0_charge_last_pc capacity_3_4_at_2v0_charge_max_pc capacity_3_4_at_2v0_plate_max_v capacity_3_4_at_2v0_plate_above_vdd_v capacity_3_4_at_2v0_plate_min_v capacity_3_4_at_2v0_stage_supply_pc capacity_3_4_at_2v0_driver_charge_pc capacity_3_4_at_2v0_nocg_charge_pc
* A fire must move charge, else a measure failed or no phase ran
if last lt 1
  echo "fire: no charge moved for capacity_3_4_at_2v0"
  let failed = failed + 1
end
let worst_charge = max(worst_charge, largest)
let plate_max = max(plate_max, top - vsup)
let plate_min = min(plate_min, bottom)
destroy all

* Ratio 1/4 firing down from 0.8 V
alterparam code=1
alterparam vfrac=0
alterparam vabs=0.8
reset
save ph1 ph2d g1b g7 g7b out ret xps.t1 xps.b1 xps.t2 xps.b2 xps.t3 xps.b3 vsense#branch vps#branch vdrv#branch vnocg#branch vdd
tran 0.5n 5.7u uic
let vsup = v(vdd)[0]
meas tran q0 integ vsense#branch from=1.7u to=2.7u
meas tran q1 integ vsense#branch from=2.7u to=3.7u
meas tran q2 integ vsense#branch from=3.7u to=4.7u
meas tran q3 integ vsense#branch from=4.7u to=5.7u
meas tran q_ps integ vps#branch from=4.7u to=5.7u
meas tran q_drv integ vdrv#branch from=4.7u to=5.7u
meas tran q_idle integ vdrv#branch from=0.7u to=1.7u
meas tran q_nocg integ vnocg#branch from=4.7u to=5.7u
meas tran q_nocg_idle integ vnocg#branch from=0.7u to=1.7u
meas tran max_t1 max v(xps.t1) from=1.7u to=5.7u
meas tran min_t1 min v(xps.t1) from=1.7u to=5.7u
meas tran max_b1 max v(xps.b1) from=1.7u to=5.7u
meas tran min_b1 min v(xps.b1) from=1.7u to=5.7u
meas tran max_t2 max v(xps.t2) from=1.7u to=5.7u
meas tran min_t2 min v(xps.t2) from=1.7u to=5.7u
meas tran max_b2 max v(xps.b2) from=1.7u to=5.7u
meas tran min_b2 min v(xps.b2) from=1.7u to=5.7u
meas tran max_t3 max v(xps.t3) from=1.7u to=5.7u
meas tran min_t3 min v(xps.t3) from=1.7u to=5.7u
meas tran max_b3 max v(xps.b3) from=1.7u to=5.7u
meas tran min_b3 min v(xps.b3) from=1.7u to=5.7u
let top = max(max(max(max_t1, max_b1), max(max_t2, max_b2)), max(max_t3, max_b3))
let bottom = min(min(min(min_t1, min_b1), min(min_t2, min_b2)), min(min_t3, min_b3))
let first = abs(q0)*1e12
let last = abs(q3)*1e12
let largest = max(max(abs(q0), abs(q1)), max(abs(q2), abs(q3)))*1e12
let supply = -q_ps*1e12
let gate = -(q_drv - q_idle)*1e12
let nocg = -(q_nocg - q_nocg_idle)*1e12
let capacity_1_4_at_0v8_charge_first_pc = first
let capacity_1_4_at_0v8_charge_last_pc = last
let capacity_1_4_at_0v8_charge_max_pc = largest
let capacity_1_4_at_0v8_plate_max_v = top
let capacity_1_4_at_0v8_plate_min_v = bottom
let capacity_1_4_at_0v8_plate_above_vdd_v = top - vsup
let capacity_1_4_at_0v8_stage_supply_pc = supply
let capacity_1_4_at_0v8_driver_charge_pc = gate
let capacity_1_4_at_0v8_nocg_charge_pc = nocg
print capacity_1_4_at_0v8_charge_first_pc capacity_1_4_at_0v8_charge_last_pc capacity_1_4_at_0v8_charge_max_pc capacity_1_4_at_0v8_plate_max_v capacity_1_4_at_0v8_plate_above_vdd_v capacity_1_4_at_0v8_plate_min_v capacity_1_4_at_0v8_stage_supply_pc capacity_1_4_at_0v8_driver_charge_pc capacity_1_4_at_0v8_nocg_charge_pc
* A fire must move charge, else a measure failed or no phase ran
if last lt 1
  echo "fire: no charge moved for capacity_1_4_at_0v8"
  let failed = failed + 1
end
let worst_charge = max(worst_charge, largest)
let plate_max = max(plate_max, top - vsup)
let plate_min = min(plate_min, bottom)
destroy all

print worst_charge plate_max plate_min

if failed gt 0
  quit 1
end
.endc
.end
