* power_on_clamp block bench: RET gates while VDD ramps, clamp release, trip and static current

* RET path of the core: controller buffers, both shifters, the clamp, both drivers and the RET switches
.subckt ret_path VDD VDDL VSS A_N A_P RETN RETPB READY
xbuf_n A_N VSS VSS VDDL VDDL RET_N sky130_fd_sc_hd__buf_1
xbuf_p A_P VSS VSS VDDL VDDL RET_P sky130_fd_sc_hd__buf_1
xls_retn VDDL VDD VSS RET_N RETN_HV RETN_HV_B level_shifter
xls_retp VDDL VDD VSS RET_P RETP_HV RETP_HV_B level_shifter
xpor VDD VSS READY power_on_clamp
xdrv_retn VDD VSS READY READY RETN_HV RETN_HV RETN RETN_B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=8 wpg=16
xdrv_retp VDD VSS READY READY RETP_HV RETP_HV RETP RETPB gate_driver wn=1 wp=2 wnb=8 wpb=16 wng=1 wpg=1
XSRN RET RETN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40
XSRP RET RETPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=80
.ends ret_path

* Logic supply, up or absent
vvddl vddl 0 {vddl}
vnone none 0 0

* Controller outputs: in reset (both low) or with RET closed to VSS
vlow low 0 0
vhigh high 0 {vddl}

* VDD ramps of 1 us and 100 us, each RET path on its own source
vf1 vdd_f1 0 pwl(0 0 1u {vdd})
vf2 vdd_f2 0 pwl(0 0 1u {vdd})
vf3 vdd_f3 0 pwl(0 0 1u {vdd})
vs1 vdd_s1 0 pwl(0 0 100u {vdd})
vs2 vdd_s2 0 pwl(0 0 100u {vdd})
vs3 vdd_s3 0 pwl(0 0 100u {vdd})

* VDDL absent, VDDL up in reset, VDDL up with RET closed
xf1 vdd_f1 none 0 low low retn_f1 retpb_f1 ready_f1 ret_path
xf2 vdd_f2 vddl 0 low low retn_f2 retpb_f2 ready_f2 ret_path
xf3 vdd_f3 vddl 0 high low retn_f3 retpb_f3 ready_f3 ret_path
xs1 vdd_s1 none 0 low low retn_s1 retpb_s1 ready_s1 ret_path
xs2 vdd_s2 vddl 0 low low retn_s2 retpb_s2 ready_s2 ret_path
xs3 vdd_s3 vddl 0 high low retn_s3 retpb_s3 ready_s3 ret_path

* Clamp alone, up to 3.6 V in 100 us, held, down in 100 us, loaded by the phase inputs of both drivers
* The drivers have their own source, so the clamp's source carries the clamp's current only.
vpor vdd_por 0 pwl(0 0 100u 3.6 200u 3.6 300u 0)
vload vdd_load 0 pwl(0 0 100u 3.6 200u 3.6 300u 0)
xpor vdd_por 0 ready_por power_on_clamp
xload_n vdd_load 0 ready_por ready_por 0 0 load_n load_nb gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=8 wpg=16
xload_p vdd_load 0 ready_por ready_por 0 0 load_p load_pb gate_driver wn=1 wp=2 wnb=8 wpb=16 wng=1 wpg=1

.control
set num_threads=1
tran 1n 300u 0 20n uic
let failed = 0

* Find the highest drive both RET gates have at once
foreach case f1 f2 f3 s1 s2 s3
  let gate_n = v(retn_$case)
  let gate_p = v(vdd_$case) - v(retpb_$case)
  let both = (gate_n + gate_p - abs(gate_n - gate_p))/2
  meas tran overlap_$case max both from=10n to=150u
end
let overlap_v = max(max(max(overlap_f1, overlap_f2), max(overlap_f3, overlap_s1)), max(overlap_s2, overlap_s3))

* Find the VDD at which each clamp lets go
foreach case f1 f2 f3 s1 s2 s3
  let release_$case = -1
  let margin = v(ready_$case) - 0.5*v(vdd_$case)
  meas tran t_$case when margin=0.1 rise=1
  meas tran release_$case find v(vdd_$case) at=t_$case
  if release_$case lt 0
    let failed = failed + 1
  end
end

* Check that RET closes once the clamp has let go
meas tran closed_f3 find v(retn_f3) at=150u
meas tran closed_s3 find v(retn_s3) at=150u
meas tran open_f3 find v(retpb_f3) at=150u
meas tran open_s3 find v(retpb_s3) at=150u
let closed_v = min(closed_f3, closed_s3)
let open_v = min(open_f3, open_s3)

* Measure the clamp alone: release on the way up, trip on the way down, current held at 3.6 V
* A trip of 0 means that READY followed VDD to the end of the fall.
let release_v = -1
let margin = v(ready_por) - 0.5*v(vdd_por)
meas tran t_release when margin=0.1 rise=1
meas tran release_v find v(vdd_por) at=t_release
let held = (time gt 200u)*(margin lt 0.1)
let trip_v = maximum(v(vdd_por)*held)
meas tran idd_static avg i(vpor) from=190u to=200u
let static_na = -1e9*idd_static
let static_nw = 3.6*static_na
if release_v lt 0
  let failed = failed + 1
end

* Report
echo "overlap_v = $&overlap_v"
echo "overlap_fast_vddl_absent_v = $&overlap_f1"
echo "overlap_fast_reset_v = $&overlap_f2"
echo "overlap_fast_ret_closed_v = $&overlap_f3"
echo "overlap_slow_vddl_absent_v = $&overlap_s1"
echo "overlap_slow_reset_v = $&overlap_s2"
echo "overlap_slow_ret_closed_v = $&overlap_s3"
echo "release_fast_vddl_absent_v = $&release_f1"
echo "release_fast_reset_v = $&release_f2"
echo "release_fast_ret_closed_v = $&release_f3"
echo "release_slow_vddl_absent_v = $&release_s1"
echo "release_slow_reset_v = $&release_s2"
echo "release_slow_ret_closed_v = $&release_s3"
echo "retn_closed_v = $&closed_v"
echo "retpb_open_v = $&open_v"
echo "clamp_release_v = $&release_v"
echo "clamp_trip_v = $&trip_v"
echo "clamp_static_na = $&static_na"
echo "clamp_static_nw = $&static_nw"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
