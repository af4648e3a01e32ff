caustab bias testbench
.param vdd=1.2
.param mode=1
.param rext=1.24k
.param crext=5p

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias_gm.spice
.include ../build/xschem/bias_dist.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 10u {vdd})
vcore vcore 0 pwl(0 0 10u {vdd})
vout vcore out 0.03
vmode mode 0 pwl(0 0 10u {vdd*mode})

* REXT AND ITS PAD
vrext rext rextsense 0
rext rextsense 0 {rext}
cext rext 0 {crext}

* BIAS BLOCKS
xgm vdd 0 rext igm icm bias_gm
vig igm ig 0
vic icm ic 0
xdist vdd 0 ig ic mode vgp vgn vcas vcon vstr bias_dist

* CORE
* The core's own leaf cells, with the load replaced by a supply 30 mV low.
.include ../build/xschem/input_pair.spice
.include ../build/xschem/cascode_unit.spice
vsensep sp 0 0
vsensen sn 0 0
xpair vgp vgn dp dn sp sn 0 input_pair
xcp1 dp out vcore vcon vstr 0 cascode_unit
xcp2 dp out vcore vcon vstr 0 cascode_unit
xcp3 dp out vcore vcon vstr 0 cascode_unit
xcp4 dp out vcore vcon vstr 0 cascode_unit
xcp5 dp out vcore vcon vstr 0 cascode_unit
xcp6 dp out vcore vcas 0 0 cascode_unit
xcp7 dp out vcore vcas 0 0 cascode_unit
xcp8 dp out vcore vcas 0 0 cascode_unit
xcn1 dn out vcore vcon vstr 0 cascode_unit
xcn2 dn out vcore vcon vstr 0 cascode_unit
xcn3 dn out vcore vcon vstr 0 cascode_unit
xcn4 dn out vcore vcon vstr 0 cascode_unit
xcn5 dn out vcore vcon vstr 0 cascode_unit
xcn6 dn out vcore vcas 0 0 cascode_unit
xcn7 dn out vcore vcas 0 0 cascode_unit
xcn8 dn out vcore vcas 0 0 cascode_unit

* Each gate line sees the 10 pF DC block to the grounded source.
xblockp vgp 0 cap_cmim w=81.65u l=81.65u m=1
xblockn vgn 0 cap_cmim w=81.65u l=81.65u m=1

* TIME STEP
* The corners of this idle pulse force time points at most 0.95 ns apart over the last 2 us,
* where the ripple is measured. A tmax of 1 ns over the whole run would double its time.
vclock clock 0 pulse(0 1 48u 0.9n 0.9n 0.05n 1.9n)
rclock clock 0 1k

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd#branch vig#branch vsensep#branch vrext#branch vcas vcon vstr ig dp rext xgm.pg xgm.d1 xgm.d2 @n.xpair.xm1.nsg13_lv_nmos[gm]
tran 1n 50u 0 20n

* FINAL VALUES
let idd=-vdd#branch
let icore=vsensep#branch
let iloop=vig#branch
meas tran idd_final avg idd from=45u to=50u
meas tran icore_final avg icore from=45u to=50u
meas tran iloop_final avg iloop from=45u to=50u
meas tran vcas_final avg vcas from=45u to=50u
meas tran vcon_final avg vcon from=45u to=50u
meas tran vstr_final avg vstr from=45u to=50u
meas tran vgate_final avg ig from=45u to=50u
meas tran vdrain_final avg dp from=45u to=50u
meas tran gm_final avg @n.xpair.xm1.nsg13_lv_nmos[gm] from=45u to=50u
meas tran vrext_final avg v(rext) from=45u to=50u
meas tran irext_final avg vrext#branch from=45u to=50u

* HEADROOM
* Mirror gate and the drains of the unit and K devices, the tightest nodes
* at ss_cold and 1.08 V.
meas tran pg_v avg v(xgm.pg) from=45u to=50u
meas tran unit_drain_v avg v(xgm.d1) from=45u to=50u
meas tran k_drain_v avg v(xgm.d2) from=45u to=50u

* RIPPLE
meas tran iloop_max max iloop from=48u to=50u
meas tran iloop_min min iloop from=48u to=50u
let points=length(time)
let later=time[1,points-1]
let earlier=time[0,points-2]
let step=later-earlier
let window=earlier ge 48u
let step_max=vecmax(step*window)

* SETTLING
let idd_error=abs(idd-idd_final)/idd_final
meas tran idd_error_max max idd_error from=10u to=50u
if idd_error_max < 0.02
  let settle_us=0
else
  meas tran idd_settled when idd_error=0.02 fall=last from=10u
  let settle_us=(idd_settled-10u)*1e6
end
let icore_error=abs(icore-icore_final)/icore_final
meas tran icore_error_max max icore_error from=10u to=50u
if icore_error_max < 0.02
  let icore_settle_us=0
else
  meas tran icore_settled when icore_error=0.02 fall=last from=10u
  let icore_settle_us=(icore_settled-10u)*1e6
end

* REPORT
let idd_ma=idd_final*1e3
let vg_replica=vgate_final
let icore_ma=icore_final*1e3
let vdrain=vdrain_final
let gm_ms=gm_final*1e3
let ig_ua=iloop_final*1e6
let rext_v=vrext_final
let irext_ua=irext_final*1e6
let ripple_pct=100*(iloop_max-iloop_min)/iloop_final
let step_ns=step_max*1e9
let vcas=vcas_final
let vcon=vcon_final
let vstr=vstr_final
print idd_ma vcas vcon vstr vg_replica icore_ma vdrain gm_ms ig_ua rext_v irext_ua pg_v unit_drain_v k_drain_v settle_us icore_settle_us ripple_pct step_ns
.endc
.end
