* preamplifier common-mode loop gain
.include $ROOT/spice/preamp.spice
.param gsel1=0 gsel0=0 isel=0
.option abstol=1e-15 gmin=1e-18
.include $ROOT/bench/preamp_fixture.inc
Vsig sig 0 dc 0

* The loop is broken inside the preamp, between the outputs and every element
* on the CM sense node cms. Both probes are driven in phase, so the CMFB loop
* opens while the differential loop through CB stays closed.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell python3 $ROOT/bench/preamp_loop.py split common run.sp preamp_cmfb_split.sp
source preamp_cmfb_split.sp

alter v.xpre.vloop_p acmag=1
alter v.xpre.vloop_n acmag=1
ac dec 20 1 1g
let v1 = (v(xpre.loop_p) + v(xpre.loop_n)) / 2
let i1 = (i(v.xpre.vloop_p) + i(v.xpre.vloop_n)) / 2
wrdata preamp_cmfb_v.txt v1 i1
alter v.xpre.vloop_p acmag=0
alter v.xpre.vloop_n acmag=0
alter i.xpre.iloop_p acmag=1
alter i.xpre.iloop_n acmag=1
ac dec 20 1 1g
let v2 = (v(xpre.loop_p) + v(xpre.loop_n)) / 2
let i2 = (i(v.xpre.vloop_p) + i(v.xpre.vloop_n)) / 2
wrdata preamp_cmfb_i.txt v2 i2
.endc
.end
