nastrel noise estimate from kT/C and .noise at the frozen amplification bias, input-referred, code 16, 70 mV
.include spice/nastrel.spice
.param code=16 half=0 calen=0 calneg=0 vcal=60m
.include bench/controls.spice
.include bench/harness.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so every
* term is an estimate: sampled charges from capacitances at the reset state, channel noise
* from .noise on copies of the blocks frozen at the bias that the transient finds mid-window.

* full-scale residue
vres res 0 70m
btemp temperature 0 v=temper

* probe currents for the capacitances at the reset release, zero in the transient, with the
* n sides reversed so that each pair is driven differentially
iprobe_out_p 0 out_p dc 0 ac 0
iprobe_out_n out_n 0 dc 0 ac 0
iprobe_core_gnp 0 xdut.xcore.gnp dc 0 ac 0
iprobe_core_gnn xdut.xcore.gnn 0 dc 0 ac 0
iprobe_core_gpp 0 xdut.xcore.gpp dc 0 ac 0
iprobe_core_gpn xdut.xcore.gpn 0 dc 0 ac 0
iprobe_replica_gnp 0 xdut.xrep.gnp dc 0 ac 0
iprobe_replica_gnn xdut.xrep.gnn 0 dc 0 ac 0
iprobe_replica_gpp 0 xdut.xrep.gpp dc 0 ac 0
iprobe_replica_gpn xdut.xrep.gpn 0 dc 0 ac 0
iprobe_core_spp 0 xdut.xcore.spp dc 0 ac 0
iprobe_core_snp 0 xdut.xcore.snp dc 0 ac 0
iprobe_core_snn 0 xdut.xcore.snn dc 0 ac 0
iprobe_core_spn 0 xdut.xcore.spn dc 0 ac 0
iprobe_replica_spp 0 xdut.xrep.spp dc 0 ac 0
iprobe_replica_snp 0 xdut.xrep.snp dc 0 ac 0
iprobe_replica_snn 0 xdut.xrep.snn dc 0 ac 0
iprobe_replica_spn 0 xdut.xrep.spn dc 0 ac 0

* Frozen copies have their own bias block, so that they load no node of the macro.
* Sources named through an instance hold its internal nodes.
iref_frozen vdd iref_frozen 10u
xbias_frozen iref_frozen 0 frozen_vbn frozen_vbp frozen_vcm frozen_ibias vdd 0 bias

* Frozen core in amplification, gates and outputs held. Each source is first held at its level
* in the transient through 1 milliohm, which gives its device's current. That current is then fed
* in and the resistor raised to 1 Tohm, so that the batteries still degenerate the pairs in .noise.
xcore_frozen core_plate_p core_plate_n core_out_p core_out_n frozen_vbn frozen_vbp frozen_vcm 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 cdl_core
vcore_plate_p core_plate_p 0 0.8
vcore_plate_n core_plate_n 0 0.8
vcore_out_p core_out_p 0 0.9
vcore_out_n core_out_n 0 0.9
vcore_gnp xcore_frozen.gnp 0 0.5
vcore_gnn xcore_frozen.gnn 0 0.5
vcore_gpp xcore_frozen.gpp 0 0.7
vcore_gpn xcore_frozen.gpn 0 0.7
vcore_snp core_hold_snp 0 0.3
vcore_snn core_hold_snn 0 0.3
vcore_spp core_hold_spp 0 1.3
vcore_spn core_hold_spn 0 1.3
rcore_snp core_hold_snp xcore_frozen.snp 1m noisy=0
rcore_snn core_hold_snn xcore_frozen.snn 1m noisy=0
rcore_spp core_hold_spp xcore_frozen.spp 1m noisy=0
rcore_spn core_hold_spn xcore_frozen.spn 1m noisy=0
icore_snp xcore_frozen.snp 0 0
icore_snn xcore_frozen.snn 0 0
icore_spp vdd xcore_frozen.spp 0
icore_spn vdd xcore_frozen.spn 0
hcore_p core_sense_p 0 vcore_out_p 1
hcore_n core_sense_n 0 vcore_out_n 1

* frozen replica, gates and ramps held, sources fed with its devices' currents in the transient
xreplica_frozen replica_ramp_p replica_ramp_n frozen_vbn frozen_vbp frozen_vcm 0 vdd vdd 0 vdd 0 vdd 0 replica
vreplica_ramp_p replica_ramp_p 0 0.9
vreplica_ramp_n replica_ramp_n 0 0.9
vreplica_gnp xreplica_frozen.gnp 0 0.45
vreplica_gnn xreplica_frozen.gnn 0 0.45
vreplica_gpp xreplica_frozen.gpp 0 0.6
vreplica_gpn xreplica_frozen.gpn 0 0.6
ireplica_snp xreplica_frozen.snp 0 1u
ireplica_snn xreplica_frozen.snn 0 1u
ireplica_spp vdd xreplica_frozen.spp 1u
ireplica_spn vdd xreplica_frozen.spn 1u
hreplica_p replica_sense_p 0 vreplica_ramp_p 1
hreplica_n replica_sense_n 0 vreplica_ramp_n 1

* converters frozen in auto-zero and at the crossing, ramps held at their level at the release
vdetector_ramp_p detector_ramp_p 0 0.9
vdetector_ramp_n detector_ramp_n 0 0.9
xv2t_zero detector_ramp_p detector_ramp_n c0 c1 c2 c3 c4 ch 0 vdd 0 vdd frozen_ibias zero_stop_b zero_start_b vdd 0 v2t
xv2t_cross detector_ramp_p detector_ramp_n c0 c1 c2 c3 c4 ch 0 vdd vdd 0 frozen_ibias cross_stop_b cross_start_b vdd 0 v2t
vcross_start_p cross_start_p 0 0.65
vcross_start_n cross_start_n 0 0.65
vcross_stop_p cross_stop_p 0 0.65
vcross_stop_n cross_stop_n 0 0.65

* Detector nodes are reached through 0 V in their nested form (xstart.xp) and in the flat form of
* an extracted v2t (xstart_xp). The form that is not in the netlist is a node of its own with
* nothing else on it, so the bench runs on either.
vnested_start_p start_p xdut.xv2t.xstart.xp 0
vnested_start_n start_n xdut.xv2t.xstart.xn 0
vnested_stop_p stop_p xdut.xv2t.xstop.xp 0
vnested_stop_n stop_n xdut.xv2t.xstop.xn 0
vnested_zero_start_p zero_start_p xv2t_zero.xstart.xp 0
vnested_zero_start_n zero_start_n xv2t_zero.xstart.xn 0
vnested_zero_stop_p zero_stop_p xv2t_zero.xstop.xp 0
vnested_zero_stop_n zero_stop_n xv2t_zero.xstop.xn 0
vnested_cross_start_p cross_start_p xv2t_cross.xstart.xp 0
vnested_cross_start_n cross_start_n xv2t_cross.xstart.xn 0
vnested_cross_stop_p cross_stop_p xv2t_cross.xstop.xp 0
vnested_cross_stop_n cross_stop_n xv2t_cross.xstop.xn 0
vnested_cross_start_z cross_start_z xv2t_cross.xstart.z 0
vnested_cross_stop_z cross_stop_z xv2t_cross.xstop.z 0
vflat_start_p start_p xdut.xv2t.xstart_xp 0
vflat_start_n start_n xdut.xv2t.xstart_xn 0
vflat_stop_p stop_p xdut.xv2t.xstop_xp 0
vflat_stop_n stop_n xdut.xv2t.xstop_xn 0
vflat_zero_start_p zero_start_p xv2t_zero.xstart_xp 0
vflat_zero_start_n zero_start_n xv2t_zero.xstart_xn 0
vflat_zero_stop_p zero_stop_p xv2t_zero.xstop_xp 0
vflat_zero_stop_n zero_stop_n xv2t_zero.xstop_xn 0
vflat_cross_start_p cross_start_p xv2t_cross.xstart_xp 0
vflat_cross_start_n cross_start_n xv2t_cross.xstart_xn 0
vflat_cross_stop_p cross_stop_p xv2t_cross.xstop_xp 0
vflat_cross_stop_n cross_stop_n xv2t_cross.xstop_xn 0
vflat_cross_start_z cross_start_z xv2t_cross.xstart_z 0
vflat_cross_stop_z cross_stop_z xv2t_cross.xstop_z 0

.control
set num_threads=1

* results
setplot const
let missing = 1e99
foreach name kelvin gain window out_slope sensitivity coupling_n coupling_p step_n step_p v1 v2 slope_v1 slope_v2 before_v1 before_v2 between coupling_start coupling_stop load ramp_load core_current replica_current
  let $name = missing
end
foreach name c_out_p c_out_n c_core_gnp c_core_gnn c_core_gpp c_core_gpn c_replica_gnp c_replica_gnn c_replica_gpp c_replica_gpn
  let $name = missing
end
foreach name y_core_spp y_core_snp y_replica_spp y_replica_snp to_core_snn to_core_spn to_replica_snn to_replica_spn
  let $name = missing
end
foreach name y_core_snn y_core_spn y_replica_snn y_replica_spn
  let $name = missing
end
foreach name amp_replica_gnp amp_replica_gnn amp_replica_gpp amp_replica_gpn cc_gnp cc_gnn cc_gpp cc_gpn
  let $name = missing
end
foreach name core_integral before_integral between_integral zero_start zero_stop cross_start cross_stop
  let $name = missing
end
foreach name source_core_np source_core_nn source_core_pp source_core_pn drain_core_np drain_core_nn drain_core_pp drain_core_pn
  let $name = missing
end
foreach name source_replica_n source_replica_p frozen_error core_rate
  let $name = missing
end

* one cycle of the whole circuit
save v(vdd) v(out_p) v(out_n) v(in_p) v(in_n) v(temperature) xdut.amp xdut.thr xdut.sh xdut.shc xdut.s_p xdut.s_n xdut.ramp_p xdut.ramp_n
save start_p start_n stop_p stop_n
save xdut.xcore.gnp xdut.xcore.gnn xdut.xcore.gpp xdut.xcore.gpn xdut.xrep.gnp xdut.xrep.gnn xdut.xrep.gpp xdut.xrep.gpn
save xdut.xcore.snp xdut.xcore.snn xdut.xcore.spp xdut.xcore.spn xdut.xrep.snp xdut.xrep.spp
save xdut.xcore.dnp xdut.xcore.dnn xdut.xcore.dpp xdut.xcore.dpn
save @m.xdut.xrep.xmnp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xrep.xmnn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xrep.xmpp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xrep.xmpn.msky130_fd_pr__pfet_01v8[id]
* Steps of at most 0.1 ns, because with 1 ns the start latch in phase_gen flipped with its set
* input low at the fast corner and began the window 1 ns early.
tran 0.1n 51n 0 0.1n

meas tran supply find v(vdd) at=1n
meas tran celsius find v(temperature) at=1n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
meas tran t_shc when v(xdut.shc)=$&half rise=1
meas tran t_sh when v(xdut.sh)=$&half rise=1
meas tran t_open when v(xdut.thr)=$&low rise=1
meas tran t_released when v(xdut.thr)=$&high rise=1
meas tran t_start when v(xdut.amp)=$&half rise=1
meas tran t_stop when v(xdut.amp)=$&half fall=1

* gain and the output's slope at stop
let od = v(out_p) - v(out_n)
let id = v(in_p) - v(in_n)
let t_late = t_stop - 0.2n
let t_early = t_stop - 0.7n
meas tran held find od at=50.9n
meas tran input find id at=25n
meas tran od_late find od at=$&t_late
meas tran od_early find od at=$&t_early
let const.gain = held/input
let const.window = t_stop - t_start
let const.out_slope = (od_late - od_early)/0.5n
let const.kelvin = celsius + 273.15
let const.sensitivity = const.out_slope*const.window/od_late

* coupling ratios of the core gates, from the plate short
let plates = v(xdut.s_p) - v(xdut.s_n)
let gates_n = v(xdut.xcore.gnp) - v(xdut.xcore.gnn)
let gates_p = v(xdut.xcore.gpp) - v(xdut.xcore.gpn)
let t_before = t_shc - 0.2n
let t_after = t_start - 0.05n
meas tran plates_before find plates at=$&t_before
meas tran plates_after find plates at=$&t_after
meas tran gates_n_before find gates_n at=$&t_before
meas tran gates_n_after find gates_n at=$&t_after
meas tran gates_p_before find gates_p at=$&t_before
meas tran gates_p_after find gates_p at=$&t_after
let const.coupling_n = (gates_n_after - gates_n_before)/(plates_after - plates_before)
let const.coupling_p = (gates_p_after - gates_p_before)/(plates_after - plates_before)

* replica step at its gates
let replica_n = v(xdut.xrep.gnp) - v(xdut.xrep.gnn)
let replica_p = v(xdut.xrep.gpp) - v(xdut.xrep.gpn)
let t_before = t_sh - 0.3n
let t_after = t_sh + 0.5n
meas tran replica_n_before find replica_n at=$&t_before
meas tran replica_n_after find replica_n at=$&t_after
meas tran replica_p_before find replica_p at=$&t_before
meas tran replica_p_after find replica_p at=$&t_after
let const.step_n = abs(replica_n_after - replica_n_before)
let const.step_p = abs(replica_p_after - replica_p_before)

* thresholds from the release, where the detector inputs come back to their released difference
let ramp = v(xdut.ramp_p) - v(xdut.ramp_n)
let slope = deriv(ramp)
let start_inputs = v(start_p) - v(start_n)
let stop_inputs = v(stop_p) - v(stop_n)
meas tran start_zero find start_inputs at=$&t_open
meas tran stop_zero find stop_inputs at=$&t_open
meas tran ramp_zero find ramp at=$&t_open
meas tran t_v1 when start_inputs=$&start_zero rise=1 from=$&t_released
meas tran t_v2 when stop_inputs=$&stop_zero rise=1 from=$&t_released
meas tran ramp_v1 find ramp at=$&t_v1
meas tran ramp_v2 find ramp at=$&t_v2
meas tran slope_at_v1 find slope at=$&t_v1
meas tran slope_at_v2 find slope at=$&t_v2
meas tran start_at_v2 find start_inputs at=$&t_v2
meas tran stop_at_v1 find stop_inputs at=$&t_v1
let const.v1 = ramp_v1 - ramp_zero
let const.v2 = ramp_v2 - ramp_zero
let const.slope_v1 = slope_at_v1
let const.slope_v2 = slope_at_v2
let const.before_v1 = t_v1 - t_open
let const.between = t_v2 - t_v1
let const.before_v2 = t_v2 - t_open
let const.coupling_start = (start_at_v2 - start_zero)/(ramp_v2 - ramp_v1)
let const.coupling_stop = (stop_zero - stop_at_v1)/(ramp_v2 - ramp_v1)

* frozen bias: the core mid-window, the replica midway from the release to the stop crossing
let t_core = (t_start + t_stop)/2
let t_replica = (t_open + t_v2)/2
meas tran level find v(xdut.xcore.gnp) at=$&t_core
alter vcore_gnp dc = $&level
meas tran level find v(xdut.xcore.gnn) at=$&t_core
alter vcore_gnn dc = $&level
meas tran level find v(xdut.xcore.gpp) at=$&t_core
alter vcore_gpp dc = $&level
meas tran level find v(xdut.xcore.gpn) at=$&t_core
alter vcore_gpn dc = $&level
meas tran level find v(xdut.s_p) at=$&t_core
alter vcore_plate_p dc = $&level
alter vcore_plate_n dc = $&level
meas tran level find v(out_p) at=$&t_core
alter vcore_out_p dc = $&level
meas tran level find v(out_n) at=$&t_core
alter vcore_out_n dc = $&level
foreach node np nn pp pn
  let level = missing
  meas tran level find v(xdut.xcore.s$node) at=$&t_core
  alter vcore_s$node dc = $&level
  let const.source_core_$node = level
end
meas tran level find v(xdut.xrep.gnp) at=$&t_replica
alter vreplica_gnp dc = $&level
meas tran level find v(xdut.xrep.gnn) at=$&t_replica
alter vreplica_gnn dc = $&level
meas tran level find v(xdut.xrep.gpp) at=$&t_replica
alter vreplica_gpp dc = $&level
meas tran level find v(xdut.xrep.gpn) at=$&t_replica
alter vreplica_gpn dc = $&level
meas tran level find v(xdut.ramp_p) at=$&t_replica
alter vreplica_ramp_p dc = $&level
meas tran level find v(xdut.ramp_n) at=$&t_replica
alter vreplica_ramp_n dc = $&level
meas tran level find v(xdut.ramp_p) at=$&t_open
alter vdetector_ramp_p dc = $&level
meas tran level find v(xdut.ramp_n) at=$&t_open
alter vdetector_ramp_n dc = $&level

* replica device currents feed its copy's sources, and over the slope they give the ramps' load
let i_replica_np = abs(@m.xdut.xrep.xmnp.msky130_fd_pr__nfet_01v8[id])
let i_replica_nn = abs(@m.xdut.xrep.xmnn.msky130_fd_pr__nfet_01v8[id])
let i_replica_pp = abs(@m.xdut.xrep.xmpp.msky130_fd_pr__pfet_01v8[id])
let i_replica_pn = abs(@m.xdut.xrep.xmpn.msky130_fd_pr__pfet_01v8[id])
meas tran replica_np find i_replica_np at=$&t_replica
meas tran replica_nn find i_replica_nn at=$&t_replica
meas tran replica_pp find i_replica_pp at=$&t_replica
meas tran replica_pn find i_replica_pn at=$&t_replica
alter ireplica_snp dc = $&replica_np
alter ireplica_snn dc = $&replica_nn
alter ireplica_spp dc = $&replica_pp
alter ireplica_spn dc = $&replica_pn
meas tran replica_rate find slope at=$&t_replica
let const.ramp_load = (replica_pp - replica_np - replica_pn + replica_nn)/replica_rate
let const.replica_current = (replica_np + replica_nn + replica_pp + replica_pn)/4
let od_rate = deriv(od)
meas tran rate find od_rate at=$&t_core
let const.core_rate = rate

* levels for the frozen check, the core's drains and the replica's sources
foreach node np nn pp pn
  let level = missing
  meas tran level find v(xdut.xcore.d$node) at=$&t_core
  let const.drain_core_$node = level
end
meas tran level find v(xdut.xrep.snp) at=$&t_replica
let const.source_replica_n = level
meas tran level find v(xdut.xrep.spp) at=$&t_replica
let const.source_replica_p = level
delete all

* the core's device currents from its held copy, and over the output's slope the load
op
let core_np = abs(i(vcore_snp))
let core_nn = abs(i(vcore_snn))
let core_pp = abs(i(vcore_spp))
let core_pn = abs(i(vcore_spn))
let const.load = (core_pp - core_np - core_pn + core_nn)/core_rate
let const.core_current = (core_np + core_nn + core_pp + core_pn)/4
alter icore_snp dc = $&core_np
alter icore_snn dc = $&core_nn
alter icore_spp dc = $&core_pp
alter icore_spn dc = $&core_pn

* Holds go to 0 V behind their raised resistors, so that one still in place shows in the check.
foreach node snp snn spp spn
  alter rcore_$node = 1e12
  alter vcore_$node dc = 0
end

* frozen copies fed with their currents, against the transient
op
let offsets = missing*unitvec(10)
let offsets[0] = v(xcore_frozen.snp) - source_core_np
let offsets[1] = v(xcore_frozen.snn) - source_core_nn
let offsets[2] = v(xcore_frozen.spp) - source_core_pp
let offsets[3] = v(xcore_frozen.spn) - source_core_pn
let offsets[4] = v(xcore_frozen.dnp) - drain_core_np
let offsets[5] = v(xcore_frozen.dnn) - drain_core_nn
let offsets[6] = v(xcore_frozen.dpp) - drain_core_pp
let offsets[7] = v(xcore_frozen.dpn) - drain_core_pn
let offsets[8] = v(xreplica_frozen.snp) - source_replica_n
let offsets[9] = v(xreplica_frozen.spp) - source_replica_p
let const.frozen_error = vecmax(abs(offsets))

* crossing copies at the auto-zero level
let az = v(zero_start_p)
alter vcross_start_p dc = $&az
alter vcross_start_n dc = $&az
let az = v(zero_stop_p)
alter vcross_stop_p dc = $&az
alter vcross_stop_n dc = $&az

* reset state: gates and outputs, each pair in opposite phase so that vbn, vbp and vcm stay still
setplot const
let omega = 2*pi*1e6
let omega_high = 2*pi*1e8
foreach probe out_p out_n core_gnp core_gnn core_gpp core_gpn replica_gnp replica_gnn replica_gpp replica_gpn
  alter iprobe_$probe acmag = 1
end
ac lin 1 1meg 1meg
let const.c_out_p = abs(imag(1/v(out_p)))/omega
let const.c_out_n = abs(imag(1/v(out_n)))/omega
let const.c_core_gnp = abs(imag(1/v(xdut.xcore.gnp)))/omega
let const.c_core_gnn = abs(imag(1/v(xdut.xcore.gnn)))/omega
let const.c_core_gpp = abs(imag(1/v(xdut.xcore.gpp)))/omega
let const.c_core_gpn = abs(imag(1/v(xdut.xcore.gpn)))/omega
let const.c_replica_gnp = abs(imag(1/v(xdut.xrep.gnp)))/omega
let const.c_replica_gnn = abs(imag(1/v(xdut.xrep.gnn)))/omega
let const.c_replica_gpp = abs(imag(1/v(xdut.xrep.gpp)))/omega
let const.c_replica_gpn = abs(imag(1/v(xdut.xrep.gpn)))/omega
foreach probe out_p out_n core_gnp core_gnn core_gpp core_gpn replica_gnp replica_gnn replica_gpp replica_gpn
  alter iprobe_$probe acmag = 0
end

* reset state: battery tops with what reaches the bottoms, then the bottoms
foreach probe core_spp core_snp replica_spp replica_snp
  alter iprobe_$probe acmag = 1
end
ac lin 1 1meg 1meg
let const.y_core_spp = 1/v(xdut.xcore.spp)
let const.y_core_snp = 1/v(xdut.xcore.snp)
let const.y_replica_spp = 1/v(xdut.xrep.spp)
let const.y_replica_snp = 1/v(xdut.xrep.snp)
let const.to_core_snn = v(xdut.xcore.snn)/v(xdut.xcore.spp)
let const.to_core_spn = v(xdut.xcore.spn)/v(xdut.xcore.snp)
let const.to_replica_snn = v(xdut.xrep.snn)/v(xdut.xrep.spp)
let const.to_replica_spn = v(xdut.xrep.spn)/v(xdut.xrep.snp)
foreach probe core_spp core_snp replica_spp replica_snp
  alter iprobe_$probe acmag = 0
end
foreach probe core_snn core_spn replica_snn replica_spn
  alter iprobe_$probe acmag = 1
end
ac lin 1 1meg 1meg
let const.y_core_snn = 1/v(xdut.xcore.snn)
let const.y_core_spn = 1/v(xdut.xcore.spn)
let const.y_replica_snn = 1/v(xdut.xrep.snn)
let const.y_replica_spn = 1/v(xdut.xrep.spn)
foreach probe core_snn core_spn replica_snn replica_spn
  alter iprobe_$probe acmag = 0
end

* Replica gates in amplification, driven in the step's own pattern so that the common plate stays
* still, at 100 MHz, where the batteries hold the sources as they do in the window.
foreach gate gnp gnn gpp gpn
  alter vreplica_$gate acmag = 1
end
alter vreplica_gnn acphase = 180
alter vreplica_gpn acphase = 180
ac lin 1 100meg 100meg
let const.amp_replica_gnp = abs(imag(i(vreplica_gnp)))/omega_high
let const.amp_replica_gnn = abs(imag(i(vreplica_gnn)))/omega_high
let const.amp_replica_gpp = abs(imag(i(vreplica_gpp)))/omega_high
let const.amp_replica_gpn = abs(imag(i(vreplica_gpn)))/omega_high
foreach gate gnp gnn gpp gpn
  alter vreplica_$gate acmag = 0
end

* gate coupling capacitors
alter vcore_plate_p acmag = 1
alter vcore_plate_n acmag = 1
ac lin 1 1meg 1meg
let const.cc_gnp = abs(imag(i(vcore_gnp)))/omega
let const.cc_gnn = abs(imag(i(vcore_gnn)))/omega
let const.cc_gpp = abs(imag(i(vcore_gpp)))/omega
let const.cc_gpn = abs(imag(i(vcore_gpn)))/omega
alter vcore_plate_p acmag = 0
alter vcore_plate_n acmag = 0

* Channel noise integrates on the load over the window, |H|^2 = (t/C)^2 sinc^2(pi f t).
* Above 2.25/t the grid no longer resolves the lobes of sinc^2, and their mean 1/(2 (pi f t)^2) is used.
alter vcore_out_p acmag = 1
noise v(core_sense_p, core_sense_n) vcore_out_p dec 40 1k 200g
setplot previous
let f = real(frequency)
let n = length(f)
let s = onoise_spectrum^2
let x = pi*f*window
let w = (f lt 2.25/window)*(sin(x)/x)^2 + (f ge 2.25/window)/(2*x^2)
let sw = s*w
let const.core_integral = mean((sw[1,n-1] + sw[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2
alter vcore_out_p acmag = 0

alter vreplica_ramp_p acmag = 1
noise v(replica_sense_p, replica_sense_n) vreplica_ramp_p dec 40 1k 200g
setplot previous
let f = real(frequency)
let n = length(f)
let s = onoise_spectrum^2
let x = pi*f*before_v1
let w = (f lt 2.25/before_v1)*(sin(x)/x)^2 + (f ge 2.25/before_v1)/(2*x^2)
let sw = s*w
let const.before_integral = mean((sw[1,n-1] + sw[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2
let x = pi*f*between
let w = (f lt 2.25/between)*(sin(x)/x)^2 + (f ge 2.25/between)/(2*x^2)
let sw = s*w
let const.between_integral = mean((sw[1,n-1] + sw[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2
alter vreplica_ramp_p acmag = 0

* Detector noise slower than the time from the release to the crossing is held in the auto-zero
* and cancels, so the spectra are weighted by 2 sin^2(pi f dt), and by its mean 1 above 2.25/dt.
alter vdetector_ramp_p acmag = 1
noise v(zero_start_p, zero_start_n) vdetector_ramp_p dec 40 1k 200g
setplot previous
let f = real(frequency)
let n = length(f)
let s = onoise_spectrum^2
let w = (f lt 2.25/before_v1)*2*sin(pi*f*before_v1)^2 + (f ge 2.25/before_v1)
let sw = s*w
let const.zero_start = mean((sw[1,n-1] + sw[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2
noise v(zero_stop_p, zero_stop_n) vdetector_ramp_p dec 40 1k 200g
setplot previous
let f = real(frequency)
let n = length(f)
let s = onoise_spectrum^2
let w = (f lt 2.25/before_v2)*2*sin(pi*f*before_v2)^2 + (f ge 2.25/before_v2)
let sw = s*w
let const.zero_stop = mean((sw[1,n-1] + sw[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2
alter vdetector_ramp_p acmag = 0

* at the crossing, the comparator output referred to the inputs by its low-frequency gain
alter vcross_start_p acmag = 1
noise v(cross_start_z) vcross_start_p dec 40 1k 200g
setplot previous
let f = real(frequency)
let n = length(f)
let s = (onoise_spectrum*inoise_spectrum[0]/onoise_spectrum[0])^2
let w = (f lt 2.25/before_v1)*2*sin(pi*f*before_v1)^2 + (f ge 2.25/before_v1)
let sw = s*w
let const.cross_start = mean((sw[1,n-1] + sw[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2
alter vcross_start_p acmag = 0
alter vcross_stop_p acmag = 1
noise v(cross_stop_z) vcross_stop_p dec 40 1k 200g
setplot previous
let f = real(frequency)
let n = length(f)
let s = (onoise_spectrum*inoise_spectrum[0]/onoise_spectrum[0])^2
let w = (f lt 2.25/before_v2)*2*sin(pi*f*before_v2)^2 + (f ge 2.25/before_v2)
let sw = s*w
let const.cross_stop = mean((sw[1,n-1] + sw[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n - 1)/2
alter vcross_stop_p acmag = 0

* every input of the estimate
setplot const
let bad = 0
foreach name kelvin gain window out_slope sensitivity coupling_n coupling_p step_n step_p v1 slope_v1 slope_v2 before_v1 before_v2 between coupling_start coupling_stop load ramp_load
  if $name <= 0 | $name > 1e98
    echo "error: $name is missing or not positive"
    let bad = bad + 1
  end
end
foreach name c_out_p c_out_n c_core_gnp c_core_gnn c_core_gpp c_core_gpn c_replica_gnp c_replica_gnn c_replica_gpp c_replica_gpn amp_replica_gnp amp_replica_gnn amp_replica_gpp amp_replica_gpn cc_gnp cc_gnn cc_gpp cc_gpn
  if $name <= 0 | $name > 1e98
    echo "error: capacitance $name is missing"
    let bad = bad + 1
  end
end
foreach name core_integral before_integral between_integral zero_start zero_stop cross_start cross_stop
  if $name <= 0 | $name > 1e98
    echo "error: noise integral $name is missing"
    let bad = bad + 1
  end
end
foreach name y_core_spp y_core_snp y_replica_spp y_replica_snp to_core_snn to_core_spn to_replica_snn to_replica_spn y_core_snn y_core_spn y_replica_snn y_replica_spn
  if imag($name) <= 0 | abs($name) > 1e98
    echo "error: battery probe $name is missing"
    let bad = bad + 1
  end
end
if v2 <= v1 | v2 > 1e98
  echo "error: the stop threshold is not above the start threshold"
  let bad = bad + 1
end
if frozen_error > 2e-3
  echo "error: the frozen copies do not reproduce the bias of the transient"
  let bad = bad + 1
end
if bad > 0
  quit 1
end

* Sampled charges. The bias switches open before the input switches, so each gate keeps one charge
* of variance kT times its node's capacitance, split here into the coupling capacitor's share and
* the rest. Each gate and battery adds to a loop voltage, and one volt of input moves the two loops
* apart by the sum of the nmos and pmos coupling ratios.
let kt = boltz*kelvin
let loop = coupling_n + coupling_p
let plates = kt*(coupling_n^2*(1/cc_gnp + 1/cc_gnn) + coupling_p^2*(1/cc_gpp + 1/cc_gpn))
let gate_plates = kt*coupling_n^2*((c_core_gnp - cc_gnp)/cc_gnp^2 + (c_core_gnn - cc_gnn)/cc_gnn^2)
let gate_plates = gate_plates + kt*coupling_p^2*((c_core_gpp - cc_gpp)/cc_gpp^2 + (c_core_gpn - cc_gpn)/cc_gpn^2)

* a battery's voltage sees its capacitor with the two plates' other capacitances in series
let battery = imag(to_core_snn*y_core_snn)/omega
let top = imag(y_core_spp)/omega - battery
let bottom = imag(y_core_snn)/omega - battery
let batteries = kt/(battery + top*bottom/(top + bottom))
let battery = imag(to_core_spn*y_core_spn)/omega
let top = imag(y_core_spn)/omega - battery
let bottom = imag(y_core_snp)/omega - battery
let batteries = batteries + kt/(battery + top*bottom/(top + bottom))
let core_battery_ff = 1e15*battery

let ktc_plates_uv = 1e6*sqrt(plates)/loop
let ktc_gate_plates_uv = 1e6*sqrt(gate_plates)/loop
let ktc_batteries_uv = 1e6*sqrt(batteries)/loop
let ktc_output_reset_uv = 1e6*sqrt(kt/c_out_p + kt/c_out_n)/gain
let core_channel_uv = 1e6*sqrt(core_integral)*window/load/gain

* replica against its own step
let replica_gates = kt*(c_replica_gnp/amp_replica_gnp^2 + c_replica_gnn/amp_replica_gnn^2)
let replica_gates = replica_gates + kt*(c_replica_gpp/amp_replica_gpp^2 + c_replica_gpn/amp_replica_gpn^2)
let battery = imag(to_replica_snn*y_replica_snn)/omega
let top = imag(y_replica_spp)/omega - battery
let bottom = imag(y_replica_snn)/omega - battery
let replica_batteries = kt/(battery + top*bottom/(top + bottom))
let battery = imag(to_replica_spn*y_replica_spn)/omega
let top = imag(y_replica_spn)/omega - battery
let bottom = imag(y_replica_snp)/omega - battery
let replica_batteries = replica_batteries + kt/(battery + top*bottom/(top + bottom))
let replica_battery_pf = 1e12*battery
let step_error = sqrt(replica_gates + replica_batteries)/(step_n + step_p)

* Window errors. A relative error e of the step moves each crossing by -e V/slope. Replica noise
* integrates on the ramps from the release, which the auto-zero takes away, to each crossing.
let window_ktc = step_error*abs(v2/slope_v2 - v1/slope_v1)
let window_channel = between_integral*(between/ramp_load/slope_v2)^2
let window_channel = sqrt(window_channel + before_integral*(before_v1/ramp_load)^2*(1/slope_v1 - 1/slope_v2)^2)
let window_detectors = (zero_start + cross_start)/(coupling_start*slope_v1)^2
let window_detectors = sqrt(window_detectors + (zero_stop + cross_stop)/(coupling_stop*slope_v2)^2)

* the held output moves by its slope at stop times the window error
let v2t_replica_ktc_uv = 1e6*window_ktc*out_slope/gain
let v2t_replica_channel_uv = 1e6*window_channel*out_slope/gain
let v2t_detectors_uv = 1e6*window_detectors*out_slope/gain
let v2t_gain_uv = sqrt(v2t_replica_ktc_uv^2 + v2t_replica_channel_uv^2 + v2t_detectors_uv^2)

let noise_uv = ktc_plates_uv^2 + ktc_gate_plates_uv^2 + ktc_batteries_uv^2 + ktc_output_reset_uv^2
let noise_uv = sqrt(noise_uv + core_channel_uv^2 + v2t_gain_uv^2)

* operating figures
let window_ns = 1e9*window
let load_ff = 1e15*load
let output_ff = 1e15*(c_out_p + c_out_n)/2
let step_mv = 1e3*(step_n + step_p)/2
let v1_mv = 1e3*v1
let v2_mv = 1e3*v2
let slope_v1_mv_ns = 1e-6*slope_v1
let slope_v2_mv_ns = 1e-6*slope_v2
let ramp_load_ff = 1e15*ramp_load
let detector_coupling = (coupling_start + coupling_stop)/2
let core_current_ua = 1e6*core_current
let replica_current_ua = 1e6*replica_current
let frozen_error_mv = 1e3*frozen_error
let detector_start_uv = 1e6*sqrt(zero_start + cross_start)/coupling_start
let detector_stop_uv = 1e6*sqrt(zero_stop + cross_stop)/coupling_stop
let window_sensitivity = sensitivity

echo "gain = $&gain"
echo "window_ns = $&window_ns"
echo "window_sensitivity = $&window_sensitivity"
echo "load_ff = $&load_ff"
echo "output_ff = $&output_ff"
echo "coupling_n = $&coupling_n"
echo "coupling_p = $&coupling_p"
echo "core_battery_ff = $&core_battery_ff"
echo "core_current_ua = $&core_current_ua"
echo "replica_current_ua = $&replica_current_ua"
echo "replica_battery_pf = $&replica_battery_pf"
echo "step_mv = $&step_mv"
echo "v1_mv = $&v1_mv"
echo "v2_mv = $&v2_mv"
echo "slope_v1_mv_ns = $&slope_v1_mv_ns"
echo "slope_v2_mv_ns = $&slope_v2_mv_ns"
echo "ramp_load_ff = $&ramp_load_ff"
echo "detector_coupling = $&detector_coupling"
echo "detector_start_uv = $&detector_start_uv"
echo "detector_stop_uv = $&detector_stop_uv"
echo "frozen_error_mv = $&frozen_error_mv"
echo "ktc_plates_uv = $&ktc_plates_uv"
echo "ktc_gate_plates_uv = $&ktc_gate_plates_uv"
echo "ktc_batteries_uv = $&ktc_batteries_uv"
echo "ktc_output_reset_uv = $&ktc_output_reset_uv"
echo "core_channel_uv = $&core_channel_uv"
echo "v2t_replica_ktc_uv = $&v2t_replica_ktc_uv"
echo "v2t_replica_channel_uv = $&v2t_replica_channel_uv"
echo "v2t_detectors_uv = $&v2t_detectors_uv"
echo "v2t_gain_uv = $&v2t_gain_uv"
echo "noise_uv = $&noise_uv"
.endc

.end
