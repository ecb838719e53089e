* Power stage fire of ratio 1/2 at its largest headroom

* Start OUT at VDD/3, the lowest output that still selects 1/2, with C1 as phase 2 left it
.param vout = {vdd/3}

* Feed the stage from an ammeter source
vps vdd 0 {vdd}

* Drive S1 and S8 in phase 1 and S4 and S7 in phase 2, each through its driver's impedance
vg1b g1b_src 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 0.45u 0 0.452u {vdd})
rg1b g1b_src g1b 100 $ output resistance of a rail-switch driver
vg8 g8_src 0 pwl(0 0 0.21u 0 0.212u {vdd} 0.44u {vdd} 0.442u 0)
rg8 g8_src g8 100 $ output resistance of a link-switch driver
vg8b g8b_src 0 pwl(0 {vdd} 0.21u {vdd} 0.212u 0 0.44u 0 0.442u {vdd})
rg8b g8b_src g8b 100 $ output resistance of a link-switch driver
vg4 g4_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 0.75u {vdd} 0.752u 0)
rg4 g4_src g4 100 $ output resistance of a rail-switch driver
vg7 g7_src 0 pwl(0 0 0.51u 0 0.512u {vdd} 0.74u {vdd} 0.742u 0)
rg7 g7_src g7 100 $ output resistance of a link-switch driver
vg7b g7b_src 0 pwl(0 {vdd} 0.51u {vdd} 0.512u 0 0.74u 0 0.742u {vdd})
rg7b g7b_src g7b 100 $ output resistance of a link-switch driver

* Hold the idle switches off and RET on VSS
voff_n off_n 0 0
voff_p off_p 0 {vdd}
rg2b off_p g2b 100 $ driver output resistance
rg3b off_p g3b 100 $ driver output resistance
rg5 off_n g5 100 $ driver output resistance
rg6 off_n g6 100 $ driver output resistance
rg9 off_n g9 100 $ driver output resistance
rg9b off_p g9b 100 $ driver output resistance
rg10 off_n g10 100 $ driver output resistance
rg10b off_p g10b 100 $ driver output resistance
rg11 off_n g11 100 $ driver output resistance
rg11b off_p g11b 100 $ driver output resistance
rg12 off_n g12 100 $ driver output resistance
rg12b off_p g12b 100 $ driver output resistance
rg13 off_n g13 100 $ driver output resistance
rg13b off_p g13b 100 $ driver output resistance
rg14 off_n g14 100 $ driver output resistance
rg14b off_p g14b 100 $ driver output resistance
rretn off_p retn 100 $ driver output resistance
rretpb off_p retpb 100 $ driver output resistance

xps vdd 0 out ret g1b g2b g3b g4 g5 g6 g7 g7b g8 g8b g9 g9b g10 g10b g11 g11b g12 g12b g13 g13b g14 g14b retn retpb power_stage

* Load OUT with the output capacitor and its ESR, sensing the current on the OUT side
vsense out out_sense 0
resr out_sense out_cap 20m $ ESR of the output capacitor
cout out_cap ret 100n $ output capacitor of the channel

.ic v(out)={vout} v(out_sense)={vout} v(out_cap)={vout} v(ret)=0
+ v(xps.t1)={vout} v(xps.b1)=0

.control
set num_threads=1
save out vsense#branch vps#branch
tran 0.5n 0.9u
meas tran charge integ vsense#branch from=0.1u to=0.9u
meas tran supply integ vps#branch from=0.1u to=0.9u
meas tran out_end find v(out) at=0.9u
let charge_pc = charge*1e12
let supply_pc = -supply*1e12
let out_step_mv = (out_end - v(out)[0])*1e3
print charge_pc supply_pc out_step_mv
.endc

.end
