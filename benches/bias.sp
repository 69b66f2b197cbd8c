* TYRAFE bias headroom of the cascoded mirrors
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp
.include $ROOT/circuit/tyrafe_bias.sp
.include $ROOT/circuit/tyrafe_input.sp
.include $ROOT/circuit/tyrafe_output.sp
.include $ROOT/circuit/tyrafe_feedback.sp

* Gain-20 range, bridge at balance, CHOP low
vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0
vrange range_level 0 1
vpd pd_level 0 0
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

* Replicate each mirror device at its own bias
* An extracted block renumbers its devices, so Vdsat is read from a copy of the kit device whose
* drain, gate and source follow the block's nets through unity buffers that load nothing.
.subckt bias_nrep d g s w=1 l=1 nf=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
xm dr gr sr 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} nf={nf} ad={w * 0.29} as={w * 0.29} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}
.ends bias_nrep
.subckt bias_prep d g s b w=1 l=1 nf=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} nf={nf} ad={w * 0.29} as={w * 0.29} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}
.ends bias_prep

* Mirror units of tyrafe_bias
xreference xdut.xbias.reference_drain xdut.ntail vss bias_nrep w=2.5 l=5
xsink xdut.xbias.sink_drain xdut.ntail vss bias_nrep w=2.5 l=5
xiabp_sink xdut.xbias.iabp_drain xdut.ntail vss bias_nrep w=2.5 l=5
xfold_source xdut.xbias.fold_drain xdut.pfold vdd vdd bias_prep w=4 l=8
xiabn_source xdut.xbias.iabn_drain xdut.pfold vdd vdd bias_prep w=4 l=8

* Fold sources and summing mirror of tyrafe_input
xfoldl xdut.xinput.foldl xdut.pfold vdd vdd bias_prep w=20 l=8 nf=5
xfoldr xdut.xinput.foldr xdut.pfold vdd vdd bias_prep w=20 l=8 nf=5
xmirl xdut.xinput.mirl xdut.fb vss bias_nrep w=96 l=3 nf=8
xmirr xdut.xinput.mirr xdut.fb vss bias_nrep w=96 l=3 nf=8

* The input tail has no cascode and is exempt: its headroom is the input's low common mode.
xtail xdut.xinput.tail xdut.ntail vss bias_nrep w=15 l=5 nf=6

.control
set num_threads=1
op

* Drain margin of every cascoded unit in mV
let reference_mv = 1e3 * (v(xdut.xbias.reference_drain) - @m.xreference.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let sink_mv = 1e3 * (v(xdut.xbias.sink_drain) - @m.xsink.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let iabp_sink_mv = 1e3 * (v(xdut.xbias.iabp_drain) - @m.xiabp_sink.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let fold_source_mv = 1e3 * (v(vdd) - v(xdut.xbias.fold_drain) - abs(@m.xfold_source.xm.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let iabn_source_mv = 1e3 * (v(vdd) - v(xdut.xbias.iabn_drain) - abs(@m.xiabn_source.xm.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let foldl_mv = 1e3 * (v(vdd) - v(xdut.xinput.foldl) - abs(@m.xfoldl.xm.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let foldr_mv = 1e3 * (v(vdd) - v(xdut.xinput.foldr) - abs(@m.xfoldr.xm.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let mirl_mv = 1e3 * (v(xdut.xinput.mirl) - @m.xmirl.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mirr_mv = 1e3 * (v(xdut.xinput.mirr) - @m.xmirr.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let tail_exempt_mv = 1e3 * (v(xdut.xinput.tail) - @m.xtail.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
print reference_mv sink_mv iabp_sink_mv fold_source_mv iabn_source_mv foldl_mv foldr_mv mirl_mv mirr_mv tail_exempt_mv

* Report the level shifts and the smallest margin
let ncas_shift_mv = 1e3 * (v(xdut.ncas) - v(xdut.ntail))
let pcas_shift_mv = 1e3 * (v(xdut.pfold) - v(xdut.pcas))
let margins = vector(9)
let margins[0] = reference_mv
let margins[1] = sink_mv
let margins[2] = iabp_sink_mv
let margins[3] = fold_source_mv
let margins[4] = iabn_source_mv
let margins[5] = foldl_mv
let margins[6] = foldr_mv
let margins[7] = mirl_mv
let margins[8] = mirr_mv
let bias_margin_mv = vecmin(margins)
print ncas_shift_mv pcas_shift_mv
print bias_margin_mv
.endc
.end
