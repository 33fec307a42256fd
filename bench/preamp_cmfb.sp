* preamplifier common-mode loop gain
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
.include $ROOT/bench/preamp_op_aid.inc                 ; over 6e17 Ohm at 1 Hz, the lowest frequency here
Vsig sig 0 dc 0

* The loop is broken inside the preamp, between the CMFB diode node vc and the
* four load gates. Both CMFB inputs reach vc, and the reference input matters
* because the sampling load and the parked plates tie the outputs to vcm. A
* break on the sense side alone leaves that path closed, with a gain above 1
* from a few Hz to a few kHz, and the probe then reads a loop that looks like
* positive feedback.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell python3 $ROOT/bench/preamp_loop.py split common run.sp preamp_cmfb_split.sp

* START FROM POWER-UP
* The power-up stops before init falls at 2 ms, and the operating point is
* found with init low from there, as in preamp_ac. It runs on the circuit
* without the probe, whose branch made the step collapse in preamp_loop.
option abstol=1e-14
tran 2u 1.9m 0 10u uic
wrnodev preamp_cmfb_nodes.txt
shell python3 $ROOT/bench/preamp_loop.py start_free_split preamp_cmfb_split.sp preamp_cmfb_nodes.txt preamp_cmfb_start.sp
source preamp_cmfb_start.sp
op
let outcm = (v(outp) + v(outn)) / 2
wrdata preamp_cmfb_op.txt outcm

* LOOP GAIN
alter v.xpre.vloop_c acmag=1
ac dec 20 1 1g
let v1 = v(xpre.loop_c)
let i1 = i(v.xpre.vloop_c)
wrdata preamp_cmfb_v.txt v1 i1
alter v.xpre.vloop_c acmag=0
alter i.xpre.iloop_c acmag=1
ac dec 20 1 1g
let v2 = v(xpre.loop_c)
let i2 = i(v.xpre.vloop_c)
wrdata preamp_cmfb_i.txt v2 i2
.endc
.end
